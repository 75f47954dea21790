esswin window bench: two-bit window results of 16 comparators at levels 50 mV either side of VHI and VLO
.include $ROOT/benches/tb_cells.sp

* the supplies ramp over 3 ns: over 1 ns, the clock driver stopped with too small
* a time step in some mismatch samples
VDD vdd 0 pwl(0 0 3n {vdd})

* level switch, open while CLK is high, so the bitline floats from the rising edge
* and the comparator sees its own kick. equal devices, so that their charge
* injection cancels
.subckt tb_level_switch level rbl clk clkb vdd vss
xn level clkb rbl vss sg13_lv_nmos w=0.5u l=0.13u
xp level clk rbl vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

* the clock runs only in the read cycles of the 5 ns grid; every other cycle
* would cost as much to simulate as a read and do nothing here, since PRESET and
* PVAL reach the comparators directly and the ladder needs no clock to settle.
* each read follows its preset by 30 ns, as the sequencer's wait follows its one
* preset: a preset flips the hold gates of all 16 comparators, which draw their
* charge from REFS, the steering string's copy of the tap
VCLK clk 0 pwl(0 0 79.95n 0 80.05n {vdd} 82.45n {vdd} 82.55n 0 119.95n 0 120.05n {vdd} 122.45n {vdd} 122.55n 0 159.95n 0 160.05n {vdd} 162.45n {vdd} 162.55n 0 199.95n 0 200.05n {vdd} 202.45n {vdd} 202.55n 0 299.95n 0 300.05n {vdd} 302.45n {vdd} 302.55n 0 339.95n 0 340.05n {vdd} 342.45n {vdd} 342.55n 0 379.95n 0 380.05n {vdd} 382.45n {vdd} 382.55n 0 419.95n 0 420.05n {vdd} 422.45n {vdd} 422.55n 0)
* an ideal clock: the bench inverters on this net stopped with too small a time
* step during the supply ramp in 1 or 2 of 40 samples at ss_cold, with either
* integration method
BCLKB clkb 0 v=v(vdd)-v(clk)
* RE from an ideal source too: its bench driver stopped with too small a time
* step at 2 ns, in the supply ramp, in one of 40 samples at ss_cold
VRE re 0 pwl(0 0 75.3n 0 75.4n {vdd} 80.3n {vdd} 80.4n 0 115.3n 0 115.4n {vdd} 120.3n {vdd} 120.4n 0 155.3n 0 155.4n {vdd} 160.3n {vdd} 160.4n 0 195.3n 0 195.4n {vdd} 200.3n {vdd} 200.4n 0 295.3n 0 295.4n {vdd} 300.3n {vdd} 300.4n 0 335.3n 0 335.4n {vdd} 340.3n {vdd} 340.4n 0 375.3n 0 375.4n {vdd} 380.3n {vdd} 380.4n 0 415.3n 0 415.4n {vdd} 420.3n {vdd} 420.4n 0)
VWE we_in 0 0
XWE we_in we vdd 0 tb_drive
VTM tm_in 0 pwl(0 0 3n {vdd})
XTM tm_in tm vdd 0 tb_drive
VREFSEL refsel_in 0 pwl(0 0 3n {vdd} 205.3n {vdd} 205.4n 0)
XREFSEL refsel_in refsel vdd 0 tb_drive
VPVAL pval_in 0 pwl(0 0 205.3n 0 205.4n {vdd})
XPVAL pval_in pval vdd 0 tb_drive
VPRESET preset_in 0 pwl(0 0 45.3n 0 45.4n {vdd} 50.3n {vdd} 50.4n 0 85.3n 0 85.4n {vdd} 90.3n {vdd} 90.4n 0 125.3n 0 125.4n {vdd} 130.3n {vdd} 130.4n 0 165.3n 0 165.4n {vdd} 170.3n {vdd} 170.4n 0 265.3n 0 265.4n {vdd} 270.3n {vdd} 270.4n 0 305.3n 0 305.4n {vdd} 310.3n {vdd} 310.4n 0 345.3n 0 345.4n {vdd} 350.3n {vdd} 350.4n 0 385.3n 0 385.4n {vdd} 390.3n {vdd} 390.4n 0)
XPRESET preset_in preset vdd 0 tb_drive

* upper step: REFSEL high, each read after a preset to 0; lower step, 60 ns after
* REFSEL falls: each read after a preset to 1. PVAL changes with REFSEL, 35 ns after
* the last preset of the upper step and 60 ns before the first of the lower.
* group g of four columns reads level (g + r) mod 4 in the r-th read of each step:
* VHI + 50 mV, VHI - 50 mV, VLO + 50 mV, VLO - 50 mV
VLEVEL0 level0 0 pwl(0 0 1.0n {vdd*10/12+0.05} 81.0n {vdd*10/12+0.05} 81.1n {vdd*10/12-0.05} 121.0n {vdd*10/12-0.05} 121.1n {vdd*8/12+0.05} 161.0n {vdd*8/12+0.05} 161.1n {vdd*8/12-0.05} 201.0n {vdd*8/12-0.05} 201.1n {vdd*10/12+0.05} 301.0n {vdd*10/12+0.05} 301.1n {vdd*10/12-0.05} 341.0n {vdd*10/12-0.05} 341.1n {vdd*8/12+0.05} 381.0n {vdd*8/12+0.05} 381.1n {vdd*8/12-0.05} 421.0n {vdd*8/12-0.05})
VLEVEL1 level1 0 pwl(0 0 1.0n {vdd*10/12-0.05} 81.0n {vdd*10/12-0.05} 81.1n {vdd*8/12+0.05} 121.0n {vdd*8/12+0.05} 121.1n {vdd*8/12-0.05} 161.0n {vdd*8/12-0.05} 161.1n {vdd*10/12+0.05} 201.0n {vdd*10/12+0.05} 201.1n {vdd*10/12-0.05} 301.0n {vdd*10/12-0.05} 301.1n {vdd*8/12+0.05} 341.0n {vdd*8/12+0.05} 341.1n {vdd*8/12-0.05} 381.0n {vdd*8/12-0.05} 381.1n {vdd*10/12+0.05} 421.0n {vdd*10/12+0.05})
VLEVEL2 level2 0 pwl(0 0 1.0n {vdd*8/12+0.05} 81.0n {vdd*8/12+0.05} 81.1n {vdd*8/12-0.05} 121.0n {vdd*8/12-0.05} 121.1n {vdd*10/12+0.05} 161.0n {vdd*10/12+0.05} 161.1n {vdd*10/12-0.05} 201.0n {vdd*10/12-0.05} 201.1n {vdd*8/12+0.05} 301.0n {vdd*8/12+0.05} 301.1n {vdd*8/12-0.05} 341.0n {vdd*8/12-0.05} 341.1n {vdd*10/12+0.05} 381.0n {vdd*10/12+0.05} 381.1n {vdd*10/12-0.05} 421.0n {vdd*10/12-0.05})
VLEVEL3 level3 0 pwl(0 0 1.0n {vdd*8/12-0.05} 81.0n {vdd*8/12-0.05} 81.1n {vdd*10/12+0.05} 121.0n {vdd*10/12+0.05} 121.1n {vdd*10/12-0.05} 161.0n {vdd*10/12-0.05} 161.1n {vdd*8/12+0.05} 201.0n {vdd*8/12+0.05} 201.1n {vdd*8/12-0.05} 301.0n {vdd*8/12-0.05} 301.1n {vdd*10/12+0.05} 341.0n {vdd*10/12+0.05} 341.1n {vdd*10/12-0.05} 381.0n {vdd*10/12-0.05} 381.1n {vdd*8/12+0.05} 421.0n {vdd*8/12+0.05})

* each column's bitline load is one capacitor: the 21.0 fF that the drawn column
* puts on RBL outside the comparator at tt, less the level switch's 0.85 fF, so
* the kick is common mode as in the column.
* the column's own load moves under 0.3 fF over corners and from VLO to VHI.
* the hysteresis bench keeps the devices; here their 320 transistors would make
* the run half again as long
XCTL clk re we rph wph pchb strobe latch widle vdd 0 esswin_control
XLAD tm refsel ref refs vdd 0 esswin_ladder
XSW0 level0 rbl0 clk clkb vdd 0 tb_level_switch
CBL0 rbl0 0 20.1f
XC0 rbl0 ref refs pchb strobe tm preset pval q0 vdd 0 esswin_comparator
CQ0 q0 0 15f
XSW1 level0 rbl1 clk clkb vdd 0 tb_level_switch
CBL1 rbl1 0 20.1f
XC1 rbl1 ref refs pchb strobe tm preset pval q1 vdd 0 esswin_comparator
CQ1 q1 0 15f
XSW2 level0 rbl2 clk clkb vdd 0 tb_level_switch
CBL2 rbl2 0 20.1f
XC2 rbl2 ref refs pchb strobe tm preset pval q2 vdd 0 esswin_comparator
CQ2 q2 0 15f
XSW3 level0 rbl3 clk clkb vdd 0 tb_level_switch
CBL3 rbl3 0 20.1f
XC3 rbl3 ref refs pchb strobe tm preset pval q3 vdd 0 esswin_comparator
CQ3 q3 0 15f
XSW4 level1 rbl4 clk clkb vdd 0 tb_level_switch
CBL4 rbl4 0 20.1f
XC4 rbl4 ref refs pchb strobe tm preset pval q4 vdd 0 esswin_comparator
CQ4 q4 0 15f
XSW5 level1 rbl5 clk clkb vdd 0 tb_level_switch
CBL5 rbl5 0 20.1f
XC5 rbl5 ref refs pchb strobe tm preset pval q5 vdd 0 esswin_comparator
CQ5 q5 0 15f
XSW6 level1 rbl6 clk clkb vdd 0 tb_level_switch
CBL6 rbl6 0 20.1f
XC6 rbl6 ref refs pchb strobe tm preset pval q6 vdd 0 esswin_comparator
CQ6 q6 0 15f
XSW7 level1 rbl7 clk clkb vdd 0 tb_level_switch
CBL7 rbl7 0 20.1f
XC7 rbl7 ref refs pchb strobe tm preset pval q7 vdd 0 esswin_comparator
CQ7 q7 0 15f
XSW8 level2 rbl8 clk clkb vdd 0 tb_level_switch
CBL8 rbl8 0 20.1f
XC8 rbl8 ref refs pchb strobe tm preset pval q8 vdd 0 esswin_comparator
CQ8 q8 0 15f
XSW9 level2 rbl9 clk clkb vdd 0 tb_level_switch
CBL9 rbl9 0 20.1f
XC9 rbl9 ref refs pchb strobe tm preset pval q9 vdd 0 esswin_comparator
CQ9 q9 0 15f
XSW10 level2 rbl10 clk clkb vdd 0 tb_level_switch
CBL10 rbl10 0 20.1f
XC10 rbl10 ref refs pchb strobe tm preset pval q10 vdd 0 esswin_comparator
CQ10 q10 0 15f
XSW11 level2 rbl11 clk clkb vdd 0 tb_level_switch
CBL11 rbl11 0 20.1f
XC11 rbl11 ref refs pchb strobe tm preset pval q11 vdd 0 esswin_comparator
CQ11 q11 0 15f
XSW12 level3 rbl12 clk clkb vdd 0 tb_level_switch
CBL12 rbl12 0 20.1f
XC12 rbl12 ref refs pchb strobe tm preset pval q12 vdd 0 esswin_comparator
CQ12 q12 0 15f
XSW13 level3 rbl13 clk clkb vdd 0 tb_level_switch
CBL13 rbl13 0 20.1f
XC13 rbl13 ref refs pchb strobe tm preset pval q13 vdd 0 esswin_comparator
CQ13 q13 0 15f
XSW14 level3 rbl14 clk clkb vdd 0 tb_level_switch
CBL14 rbl14 0 20.1f
XC14 rbl14 ref refs pchb strobe tm preset pval q14 vdd 0 esswin_comparator
CQ14 q14 0 15f
XSW15 level3 rbl15 clk clkb vdd 0 tb_level_switch
CBL15 rbl15 0 20.1f
XC15 rbl15 ref refs pchb strobe tm preset pval q15 vdd 0 esswin_comparator
CQ15 q15 0 15f

* wire, the precharge gates and the decoders on the control's outputs
CPCHB pchb 0 60f
CSTROBE strobe 0 60f
CLATCH latch 0 90f
CRPH rph 0 30f
CWPH wph 0 30f
CWIDLE widle 0 30f
CREF ref 0 20f

* gear at 1e-3 takes about a tenth longer than trapezoidal at 1e-3, and the
* levels lie 50 mV from each reference, well clear of its error. every supply
* starts at 0 V, so the all-zero start of uic is the true one; from the operating
* point the run stopped at 0.5 ns at sf_cold, its timestep too small in the
* clock driver
.option method=gear reltol=1e-3
.tran 100p 425n 0 1n uic
.control
save v(vdd) v(clk) v(strobe) v(ref) v(tm) v(refsel) v(pval) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xc0.ref_sample) v(xc1.ref_sample) v(xc2.ref_sample) v(xc3.ref_sample) v(xc4.ref_sample) v(xc5.ref_sample) v(xc6.ref_sample) v(xc7.ref_sample) v(xc8.ref_sample) v(xc9.ref_sample) v(xc10.ref_sample) v(xc11.ref_sample) v(xc12.ref_sample) v(xc13.ref_sample) v(xc14.ref_sample) v(xc15.ref_sample) v(xc0.x1) v(xc0.x2) v(xc1.x1) v(xc1.x2) v(xc2.x1) v(xc2.x2) v(xc3.x1) v(xc3.x2) v(xc4.x1) v(xc4.x2) v(xc5.x1) v(xc5.x2) v(xc6.x1) v(xc6.x2) v(xc7.x1) v(xc7.x2) v(xc8.x1) v(xc8.x2) v(xc9.x1) v(xc9.x2) v(xc10.x1) v(xc10.x2) v(xc11.x1) v(xc11.x2) v(xc12.x1) v(xc12.x2) v(xc13.x1) v(xc13.x2) v(xc14.x1) v(xc14.x2) v(xc15.x1) v(xc15.x2)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata window.txt v(vdd) v(clk) v(strobe) v(ref) v(tm) v(refsel) v(pval) v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(rbl8) v(rbl9) v(rbl10) v(rbl11) v(rbl12) v(rbl13) v(rbl14) v(rbl15) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xc0.ref_sample) v(xc1.ref_sample) v(xc2.ref_sample) v(xc3.ref_sample) v(xc4.ref_sample) v(xc5.ref_sample) v(xc6.ref_sample) v(xc7.ref_sample) v(xc8.ref_sample) v(xc9.ref_sample) v(xc10.ref_sample) v(xc11.ref_sample) v(xc12.ref_sample) v(xc13.ref_sample) v(xc14.ref_sample) v(xc15.ref_sample) v(xc0.x1) v(xc0.x2) v(xc1.x1) v(xc1.x2) v(xc2.x1) v(xc2.x2) v(xc3.x1) v(xc3.x2) v(xc4.x1) v(xc4.x2) v(xc5.x1) v(xc5.x2) v(xc6.x1) v(xc6.x2) v(xc7.x1) v(xc7.x2) v(xc8.x1) v(xc8.x2) v(xc9.x1) v(xc9.x2) v(xc10.x1) v(xc10.x2) v(xc11.x1) v(xc11.x2) v(xc12.x1) v(xc12.x2) v(xc13.x1) v(xc13.x2) v(xc14.x1) v(xc14.x2) v(xc15.x1) v(xc15.x2)
.endc
.end
