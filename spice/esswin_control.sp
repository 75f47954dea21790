.subckt esswin_control CLK RE WE RPH WPH PCHB STROBE LATCH WIDLE VDD VSS

* clock buffers
XMP_CK1 ckb CLK VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_CK1 ckb CLK VSS VSS sg13_lv_nmos w=3u l=0.13u
XMP_CK2 ck ckb VDD VDD sg13_lv_pmos w=3u l=0.13u
XMN_CK2 ck ckb VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* latch enable, open while clk and both replica wordlines are low
* only the clock pmos of the nand and the output nmos are on the hold path;
* the reopening is not timed, so the other devices are small
XMP_LO1 open_b ckb VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_LO2 open_b read_replica_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_LO3 open_b write_replica_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN_LO1 open_b ckb lo_stack1 VSS sg13_lv_nmos w=2u l=0.13u
XMN_LO2 lo_stack1 read_replica_b lo_stack2 VSS sg13_lv_nmos w=2u l=0.13u
XMN_LO3 lo_stack2 write_replica_b VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_LO4 LATCH open_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMN_LO4 LATCH open_b VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
* latch is a wide net, 26 latches in the decoders, write drivers and here
* (49 um of gates) and 40 fF of wire. the nmos sets the hold time
XMP_LO5 latch_b LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_LO5 latch_b LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u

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
* rph_b also drives the precharge enable, so its nand is wide
XMP_RP1 rph_b ck VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_RP2 rph_b re_l VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RP1 rph_b ck rp_stack VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_RP2 rp_stack re_l VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP_RP3 RPH rph_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_RP3 RPH rph_b VSS VSS sg13_lv_nmos w=2u l=0.13u

* write phase
XMP_WP1 wph_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_WP2 wph_b we_l VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_WP1 wph_b ck wp_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_WP2 wp_stack we_l VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_WP3 WPH wph_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_WP3 WPH wph_b VSS VSS sg13_lv_nmos w=2u l=0.13u

* precharge off from the read phase until the read replica has fallen
* one stage from rph_b against the wordline's five, so the precharge is off
* before any read wordline rises, and it returns only once the wordline is
* down. the pmos was sized for 0.5 pF on the first drawing; the compact
* columns put about 0.22 pF on PCHB (12.4 fF a column and 30 fF of wire).
* halving it with the strobe's rise path saved 0.05 pJ a read and was not kept
XMP_PC1 PCHB rph_b VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMP_PC2 PCHB read_replica_b VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_PC1 PCHB rph_b pc_stack VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMN_PC2 pc_stack read_replica_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* read replica, one read row from RPH at a quarter of its size and load
* phase inverter and its share of the 16 row gates, nor3, two-stage driver
XMP_RR1 rr_ph_b RPH VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_RR1 rr_ph_b RPH VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_RR2 VDD rr_ph_b VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMN_RR2 VSS rr_ph_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_RR3 rr_n1 VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMP_RR4 rr_n2 VSS rr_n1 VDD sg13_lv_pmos w=0.75u l=0.13u
XMP_RR5 rr_sel rr_ph_b rr_n2 VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_RR3 rr_sel VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_RR4 rr_sel VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_RR5 rr_sel rr_ph_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP_RR6 rr_drv rr_sel VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN_RR6 rr_drv rr_sel VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XMP_RR7 read_replica rr_drv VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_RR7 read_replica rr_drv VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* a quarter of the read wordline, 16 read access gates and 45 fF of wire
XMN_RR8 VSS read_replica VSS VSS sg13_lv_nmos w=2u l=0.13u
XMN_RR9 VSS read_replica VSS VSS sg13_lv_nmos w=2u l=0.6u
XMP_RR10 read_replica_b read_replica VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_RR10 read_replica_b read_replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* write replica, the same row from WPH
* it holds the latches and the write bitlines' pull-ups until the write
* wordline is down, and stays quiet in cycles with no write
XMP_WR1 wr_ph_b WPH VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_WR1 wr_ph_b WPH VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_WR2 VDD wr_ph_b VDD VDD sg13_lv_pmos w=11u l=0.13u ng=4
XMN_WR2 VSS wr_ph_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_WR3 wr_n1 VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMP_WR4 wr_n2 VSS wr_n1 VDD sg13_lv_pmos w=0.75u l=0.13u
XMP_WR5 wr_sel wr_ph_b wr_n2 VDD sg13_lv_pmos w=0.75u l=0.13u
XMN_WR3 wr_sel VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_WR4 wr_sel VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_WR5 wr_sel wr_ph_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP_WR6 wr_drv wr_sel VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN_WR6 wr_drv wr_sel VSS VSS sg13_lv_nmos w=0.25u l=0.13u
XMP_WR7 write_replica wr_drv VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_WR7 write_replica wr_drv VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* a quarter of the write wordline, 32 write access gates and 68 fF of wire
XMN_WR8 VSS write_replica VSS VSS sg13_lv_nmos w=2.4u l=0.13u
XMN_WR9 VSS write_replica VSS VSS sg13_lv_nmos w=2u l=0.9u
XMP_WR10 write_replica_b write_replica VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_WR10 write_replica_b write_replica VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* strobe delay after the read replica
XMP_SD1 sd1 read_replica VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD1 sd1 read_replica VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC1 VSS sd1 VSS VSS sg13_lv_nmos w=3.5u l=0.13u
XMP_SD2 sd2 sd1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_SD2 sd2 sd1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_SC2 VSS sd2 VSS VSS sg13_lv_nmos w=3.5u l=0.13u
* two loaded stages put STROBE 0.43 ns after the read wordline at tt and
* 0.69 ns at ss_cold, as long as before the replica followed the read row

* strobe only in the read phase, and down as soon as the phase ends
XMP_SG1 strobe_b sd2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_SG2 strobe_b RPH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_SG1 strobe_b sd2 sg_stack VSS sg13_lv_nmos w=2u l=0.13u
XMN_SG2 sg_stack RPH VSS VSS sg13_lv_nmos w=2u l=0.13u
XMP_SG3 strobe_m strobe_b VDD VDD sg13_lv_pmos w=3u l=0.13u
XMN_SG3 strobe_m strobe_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_SG4 strobe_mb strobe_m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_SG4 strobe_mb strobe_m VSS VSS sg13_lv_nmos w=3u l=0.13u
XMP_SG5 STROBE strobe_mb VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN_SG5 STROBE strobe_mb VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
* strobe clocks 16 comparators, 0.5 pF on the first drawing and about 0.24 pF
* on the compact columns (13.2 fF a column and 30 fF of wire). the rise path is
* widened and kept so: halved, it moved the sense trip point 84 mV at ss_cold.
* the fall path keeps its first sizes, because a slower reset spread the trip
* points of the sense bench at ss_cold

.ends
