.subckt esswin_write_driver D LATCH WPH WIDLE WBL WBLB VDD VSS

XMP_LB latch_b LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_LB latch_b LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* data latch, open while latch is high
* input pair delays the pin by about 0.1 ns at ss_cold, so a change at the
* 0.3 ns hold time lands after the latch has closed
XMP_DH1 d_in_b D VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_DH1 d_in_b D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_DH2 d_in d_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_DH2 d_in d_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_TA d_in LATCH dm VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_TA d_in latch_b dm VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_IA d_c dm VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_IA d_c dm VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_IB dfb d_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_IB dfb d_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_TB dfb latch_b dm VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_TB dfb LATCH dm VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_IC d_t d_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_IC d_t d_c VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* pull-downs in the write phase: wbl low for a 0, wblb low for a 1
XMN_PA WBL WPH wbl_stack VSS sg13_lv_nmos w=3u l=0.13u
XMN_PB wbl_stack d_c VSS VSS sg13_lv_nmos w=3u l=0.13u
XMN_PC WBLB WPH wblb_stack VSS sg13_lv_nmos w=3u l=0.13u
XMN_PD wblb_stack d_t VSS VSS sg13_lv_nmos w=3u l=0.13u
* stacks take about 20 fF of write bitline to ground in under 100 ps and
* hold it well below the cell's write trip at ss_cold

* cross-coupled pull-ups hold the other line at vdd
XMP_XA WBL WBLB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_XB WBLB WBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* idle pull-ups, only once the write wordline is low
XMP_WI widle_b WIDLE VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_WI widle_b WIDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_UA WBL widle_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_UB WBLB widle_b VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends
