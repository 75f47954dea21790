esswin hysteresis bench: trip points from both presets at each window reference
.include $ROOT/benches/tb_cells.sp

VDD vdd 0 pwl(0 0 1n {vdd})

* column's read bitline without its cells' data or precharge drive: 16 read ports,
* the precharge and keeper devices held off, the keeper's sense inverter, and wire.
* 9 fF of wire less the level switch's 0.85 fF, so that RBL carries what it does
* in the column
.subckt tb_bitline rbl vdd vss
xport0 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport1 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport2 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport3 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport4 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport5 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport6 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport7 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport8 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport9 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport10 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport11 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport12 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport13 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport14 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xport15 rbl vss vss vss sg13_lv_nmos w=0.5u l=0.13u
xprecharge rbl vdd vdd vdd sg13_lv_pmos w=1u l=0.13u
xkeeper rbl vdd vdd vdd sg13_lv_pmos w=0.15u l=0.6u
xsensep vdd rbl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsensen vss rbl vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire rbl vss 8.15f
cwbl rbl vdd 0.5f
cwblb rbl vdd 0.5f
.ends

* level switch, open while CLK is high, so the bitline floats from the rising edge
* and the comparator sees its own kick
.subckt tb_level_switch level rbl clk vdd vss
xinv clk clkb vdd vss tb_inv
xn level clkb rbl vss sg13_lv_nmos w=0.5u l=0.13u
xp level clk rbl vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* 5 ns clock from 5 ns, inputs change 0.3 ns after a rising edge
VCLK clk_in 0 pulse(0 {vdd} 4.95n 100p 100p 2.4n 5n)
XCLK clk_in clk vdd 0 tb_drive
VRE re_in 0 pwl(0 0 40.3n 0 40.4n {vdd} 120.3n {vdd} 120.4n 0 165.3n 0 165.4n {vdd} 260.3n {vdd} 260.4n 0 275.3n 0 275.4n {vdd} 365.3n {vdd} 365.4n 0 410.3n 0 410.4n {vdd} 500.3n {vdd} 500.4n 0 515.3n 0 515.4n {vdd} 610.3n {vdd} 610.4n 0)
XRE re_in re vdd 0 tb_drive
VWE we_in 0 0
XWE we_in we vdd 0 tb_drive
VTM tm_in 0 pwl(0 0 125.3n 0 125.4n {vdd})
XTM tm_in tm vdd 0 tb_drive
VREFSEL refsel_in 0 pwl(0 0 125.3n 0 125.4n {vdd} 370.3n {vdd} 370.4n 0)
XREFSEL refsel_in refsel vdd 0 tb_drive
VPVAL pval_in 0 pwl(0 0 265.3n 0 265.4n {vdd} 505.3n {vdd} 505.4n 0)
XPVAL pval_in pval vdd 0 tb_drive
VPRESET preset_in 0 pwl(0 0 160.3n 0 160.4n {vdd} 165.3n {vdd} 165.4n 0 270.3n 0 270.4n {vdd} 275.3n {vdd} 275.4n 0 405.3n 0 405.4n {vdd} 410.3n {vdd} 410.4n 0 510.3n 0 510.4n {vdd} 515.3n {vdd} 515.4n 0)
XPRESET preset_in preset vdd 0 tb_drive

* one read a cycle: VSENSE up in 1 mV steps with TM low, then 50 mV either side;
* then in 2 mV steps VHI up from 0 and down from 1, VLO down from 1 and up from 0,
* each sweep after a preset, and after the ladder has settled on a new tap
VLEVEL level 0 pwl(0 0 1n {vdd*9/12-0.006} 43n {vdd*9/12-0.006} 45n {vdd*9/12-0.006} 105n {vdd*9/12+0.006} 108n {vdd*9/12+0.05} 110n {vdd*9/12+0.05} 113n {vdd*9/12-0.05} 115n {vdd*9/12-0.05} 118n {vdd*9/12+0.05} 120n {vdd*9/12+0.05} 168n {vdd*10/12-0.003} 170n {vdd*10/12-0.003} 260n {vdd*10/12+0.033} 278n {vdd*10/12+0.003} 280n {vdd*10/12+0.003} 365n {vdd*10/12-0.031} 413n {vdd*8/12+0.003} 415n {vdd*8/12+0.003} 500n {vdd*8/12-0.031} 518n {vdd*8/12-0.003} 520n {vdd*8/12-0.003} 610n {vdd*8/12+0.033})

XCTL clk re we rph wph pchb strobe latch widle vdd 0 esswin_control
XLAD tm refsel ref vdd 0 esswin_ladder
XSW level rbl clk vdd 0 tb_level_switch
XBL rbl vdd 0 tb_bitline
XCMP rbl ref pchb strobe tm preset pval q vdd 0 esswin_comparator

* the rest of the macro on the control's outputs and on REF, as in the sense bench
CPCHB pchb 0 70f
CSTROBE strobe 0 110f
CLATCH latch 0 90f
CRPH rph 0 30f
CWPH wph 0 30f
CWIDLE widle 0 30f
CREF ref 0 20f
CQ q 0 15f

.tran 100p 615n
.control
save v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hysteresis.txt v(clk) v(strobe) v(rbl) v(ref) v(q) v(tm) v(refsel) v(pval) v(xcmp.ref_sample) v(xcmp.x1) v(xcmp.x2)
.endc
.end
