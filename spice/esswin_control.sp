.subckt esswin_control CLK RE WE RPH WPH PCHB STROBE LATCH WIDLE VDD VSS

* clock buffers
XMP_CK1 ckb CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_CK1 ckb CLK VSS VSS sg13_lv_nmos w=3u l=0.13u
XMP_CK2 ck ckb VDD VDD sg13_lv_pmos w=4u l=0.13u
XMN_CK2 ck ckb VSS VSS sg13_lv_nmos w=2u l=0.13u

* latch enable, open while clk and the replica wordline are both low
XMP_LO1 open_b ckb VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_LO2 open_b wl_replica_b VDD VDD sg13_lv_pmos w=3u l=0.13u
XMN_LO1 open_b ckb lo_stack VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMN_LO2 lo_stack wl_replica_b VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
XMP_LO3 LATCH open_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN_LO3 LATCH open_b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* latch is a wide net, 26 latches in the decoders, write drivers and here.
* the nmos is as wide as the pmos because its fall sets the hold time
XMP_LO4 latch_b LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_LO4 latch_b LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* write-idle enable, low only from the edge of a write cycle until the latches
* reopen; it stays high through reads, so its 16 loads switch in write cycles alone
XMP_WI1 WIDLE open_b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMP_WI2 WIDLE we_l VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMN_WI1 WIDLE open_b wi_stack VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN_WI2 wi_stack we_l VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* read enable latch
* input pair delays the pin by about 0.1 ns at ss_cold, so a change at the
* 0.3 ns hold time lands after the latch has closed
XMP_RH1 re_in_b RE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_RH1 re_in_b RE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_RH2 re_in re_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_RH2 re_in re_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_RT1 re_in LATCH re_m VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_RT1 re_in latch_b re_m VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_RI1 re_mb re_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_RI1 re_mb re_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_RI2 re_fb re_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_RI2 re_fb re_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_RT2 re_fb latch_b re_m VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_RT2 re_fb LATCH re_m VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_RI3 re_l re_mb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RI3 re_l re_mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* write enable latch
XMP_WH1 we_in_b WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_WH1 we_in_b WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_WH2 we_in we_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_WH2 we_in we_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_WT1 we_in LATCH we_m VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_WT1 we_in latch_b we_m VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_WL1 we_mb we_m VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_WL1 we_mb we_m VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_WL2 we_fb we_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_WL2 we_fb we_mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_WT2 we_fb latch_b we_m VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_WT2 we_fb LATCH we_m VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_WL3 we_l we_mb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_WL3 we_l we_mb VSS VSS sg13_lv_nmos w=1u l=0.13u

* read phase
XMP_RP1 rph_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_RP2 rph_b re_l VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RP1 rph_b ck rp_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_RP2 rp_stack re_l VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_RP3 RPH rph_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_RP3 RPH rph_b VSS VSS sg13_lv_nmos w=2u l=0.13u

* write phase
XMP_WP1 wph_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_WP2 wph_b we_l VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_WP1 wph_b ck wp_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_WP2 wp_stack we_l VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_WP3 WPH wph_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_WP3 WPH wph_b VSS VSS sg13_lv_nmos w=2u l=0.13u

* precharge off for the read phase
XMP_PC1 pchb_b RPH VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_PC1 pchb_b RPH VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_PC2 PCHB pchb_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMN_PC2 PCHB pchb_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
* two stages against the wordline's four, so the precharge is off before any
* read wordline rises

* replica of one decoder row: phase copy, phase inverter, nor3, two-stage driver
XMP_RA1 rep_ph_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_RA2 rep_ph_b VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RA1 rep_ph_b ck ra_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_RA2 ra_stack VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_RA3 rep_ph rep_ph_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_RA3 rep_ph rep_ph_b VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_RB1 rep_phb rep_ph VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_RB1 rep_phb rep_ph VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_RN1 rep_n1 VSS VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_RN2 rep_n2 VSS rep_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_RN3 rep_sel rep_phb rep_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_RN1 rep_sel VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_RN2 rep_sel VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_RN3 rep_sel rep_phb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_RD1 rep_drv rep_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_RD1 rep_drv rep_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_RD2 wl_replica rep_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_RD2 wl_replica rep_drv VSS VSS sg13_lv_nmos w=3u l=0.13u
* dummy wordline: gates of 32 write access devices and about 8 fF of wire
XMN_RLOAD VSS wl_replica VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMN_RWIRE VSS wl_replica VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMP_RX1 wl_replica_b wl_replica VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RX1 wl_replica_b wl_replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* strobe delay after the replica wordline
XMP_SD1 sd1 wl_replica VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD1 sd1 wl_replica VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC1 VSS sd1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SD2 sd2 sd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD2 sd2 sd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC2 VSS sd2 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SD3 sd3 sd2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD3 sd3 sd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC3 VSS sd3 VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SD4 sd4 sd3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD4 sd4 sd3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC4 VSS sd4 VSS VSS sg13_lv_nmos w=2u l=0.13u
* loaded inverters: each stage about 60 ps at tt, so the strobe lands
* about 0.7 ns after the wordline at ss_cold

* strobe only in the read phase, and down as soon as the phase ends
XMP_SG1 strobe_b sd4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_SG2 strobe_b RPH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_SG1 strobe_b sd4 sg_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_SG2 sg_stack RPH VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SG3 strobe_m strobe_b VDD VDD sg13_lv_pmos w=3u l=0.13u
XMN_SG3 strobe_m strobe_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_SG4 strobe_mb strobe_m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_SG4 strobe_mb strobe_m VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SG5 STROBE strobe_mb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN_SG5 STROBE strobe_mb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* strobe clocks 16 comparators, about 150 fF with its wire

.ends
