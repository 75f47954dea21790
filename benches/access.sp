esswin access bench: sensed column between neighbours reading the opposite data
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/benches/access_vectors.sp

VDDM vddm 0 pwl(0 0 1n {vdd})
VDRV vdrv 0 pwl(0 0 1n {vdd})
VS_LOW s_low 0 0
XS_TM s_low tm vdrv 0 tb_drive
XS_REFSEL s_low refsel vdrv 0 tb_drive
XS_PRESET s_low preset vdrv 0 tb_drive
XS_PVAL s_low pval vdrv 0 tb_drive

XCTL clk re we rph wph pchb strobe latch widle vddm 0 esswin_control
XRDEC ra0 ra1 ra2 ra3 rph latch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddm 0 esswin_decoder
XWDEC wa0 wa1 wa2 wa3 wph latch wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddm 0 esswin_decoder
XLAD tm refsel ref refs vddm 0 esswin_ladder

* sensed column and its two neighbours
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl wblb rbl pchb strobe ref refs tm preset pval q vddm 0 esswin_column
XWD d latch wph widle wbl wblb vddm 0 esswin_write_driver
XLEFT rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl_l wblb_l rbl_l pchb strobe ref refs tm preset pval q_l vddm 0 esswin_column
XWDL dn latch wph widle wbl_l wblb_l vddm 0 esswin_write_driver
XRIGHT rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl_r wblb_r rbl_r pchb strobe ref refs tm preset pval q_r vddm 0 esswin_column
XWDR dn latch wph widle wbl_r wblb_r vddm 0 esswin_write_driver

* the other 13 columns as gate loads on each wordline
.subckt tb_wordline_load rwl wwl vss
xread vss rwl vss vss sg13_lv_nmos w=6.5u l=0.13u ng=13
xwrite vss wwl vss vss sg13_lv_nmos w=7.8u l=0.13u ng=26
.ends
XLOAD0 rwl0 wwl0 0 tb_wordline_load
XLOAD1 rwl1 wwl1 0 tb_wordline_load
XLOAD2 rwl2 wwl2 0 tb_wordline_load
XLOAD3 rwl3 wwl3 0 tb_wordline_load
XLOAD4 rwl4 wwl4 0 tb_wordline_load
XLOAD5 rwl5 wwl5 0 tb_wordline_load
XLOAD6 rwl6 wwl6 0 tb_wordline_load
XLOAD7 rwl7 wwl7 0 tb_wordline_load
XLOAD8 rwl8 wwl8 0 tb_wordline_load
XLOAD9 rwl9 wwl9 0 tb_wordline_load
XLOAD10 rwl10 wwl10 0 tb_wordline_load
XLOAD11 rwl11 wwl11 0 tb_wordline_load
XLOAD12 rwl12 wwl12 0 tb_wordline_load
XLOAD13 rwl13 wwl13 0 tb_wordline_load
XLOAD14 rwl14 wwl14 0 tb_wordline_load
XLOAD15 rwl15 wwl15 0 tb_wordline_load

* wordline wire across the other columns, and the control nets; the three
* columns' bitlines and their own wordline pieces are extracted
CRWL0 rwl0 0 8f
CWWL0 wwl0 0 8f
CRWL1 rwl1 0 8f
CWWL1 wwl1 0 8f
CRWL2 rwl2 0 8f
CWWL2 wwl2 0 8f
CRWL3 rwl3 0 8f
CWWL3 wwl3 0 8f
CRWL4 rwl4 0 8f
CWWL4 wwl4 0 8f
CRWL5 rwl5 0 8f
CWWL5 wwl5 0 8f
CRWL6 rwl6 0 8f
CWWL6 wwl6 0 8f
CRWL7 rwl7 0 8f
CWWL7 wwl7 0 8f
CRWL8 rwl8 0 8f
CWWL8 wwl8 0 8f
CRWL9 rwl9 0 8f
CWWL9 wwl9 0 8f
CRWL10 rwl10 0 8f
CWWL10 wwl10 0 8f
CRWL11 rwl11 0 8f
CWWL11 wwl11 0 8f
CRWL12 rwl12 0 8f
CWWL12 wwl12 0 8f
CRWL13 rwl13 0 8f
CWWL13 wwl13 0 8f
CRWL14 rwl14 0 8f
CWWL14 wwl14 0 8f
CRWL15 rwl15 0 8f
CWWL15 wwl15 0 8f
CPCHB pchb 0 30f
CSTROBE strobe 0 30f
CLATCH latch 0 40f
CWIDLE widle 0 30f
CWPH wph 0 30f
CREF ref 0 20f

* 13 more drawn columns and 26 more latches load the control's nets. one
* extracted column takes 12.4 fF on PCHB and 13.2 fF on STROBE (charge into
* each pin on a full swing at tt)
CPCHBX pchb 0 161f
CSTROBEX strobe 0 172f
CLATCHX latch 0 50f

* the other 13 write drivers' pull-down gates on WPH
XWPHLOAD 0 wph 0 0 sg13_lv_nmos w=78u l=0.13u ng=26

CQ q 0 15f
CQL q_l 0 15f
CQR q_r 0 15f

* trapezoidal at 1e-3 runs three times faster than gear at 1e-4 on the whole
* macro, and this bench judges logic levels and edges only
.option method=trap reltol=1e-3
* KLU gives the same access time as the default solver, 10% sooner
.option klu
* every supply starts at 0 V, so all-zero nodes are the true start; the
* operating point of the whole macro at ss_cold took longer than the run
.tran 100p {tstop} uic
.control
save v(clk) v(vddm) v(q) v(rbl) v(strobe)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata access.txt v(clk) v(vddm) v(q) v(rbl) v(strobe)
.endc
.end
