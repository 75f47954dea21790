esswin settle bench: REF after power-up, REFSEL steps and TM edges, with 16 comparators sampling it
.include $ROOT/benches/tb_cells.sp

* supplies from a ramp, the ladder's own so that its current is seen alone
VDDL vddl 0 pwl(0 0 1n {vdd})
VDD vdd 0 pwl(0 0 1n {vdd})
VDRV vdrv 0 pwl(0 0 1n {vdd})

* power-up and the start of each test-mode visit idle, as the sequencer leaves
* them with RE low: the sampling switches stay closed and only the string drives
* REF. the clock runs only while the test reference steps, from 420 to 600 ns
* 5 ns cycle, read phase first: PCHB high for 2.5 ns, STROBE from 1.25 ns to the end of it
VPCHB pchb_in 0 pulse(0 {vdd} 420n 100p 100p 2.4n 5n 36)
XPCHB pchb_in pchb vdrv 0 tb_drive
XPCH pchb pch vdrv 0 tb_inv
VSTROBE strobe_in 0 pulse(0 {vdd} 421.25n 100p 100p 1.15n 5n 36)
XSTROBE strobe_in strobe vdrv 0 tb_drive

* TM rises 400 ns after power-up at VHI, once REF has stopped moving; REFSEL steps 0.3 ns after a rising edge, as
* the sequencer drives it, and VLO is held 100 ns, VHI 60 ns. TM then falls from
* VHI, rises again at VLO and falls from it, each held 200 ns idle
VTM tm_in 0 pwl(0 0 400.3n 0 400.4n {vdd} 600.3n {vdd} 600.4n 0 800.3n 0 800.4n {vdd} 900.3n {vdd} 900.4n 0)
XTM tm_in tm vdrv 0 tb_drive
VREFSEL refsel_in 0 pwl(0 0 1n {vdd} 440.3n {vdd} 440.4n 0 540.3n 0 540.4n {vdd} 600.3n {vdd} 600.4n 0)
XREFSEL refsel_in refsel vdrv 0 tb_drive
VLOW low 0 0
XPRESET low preset vdrv 0 tb_drive
XPVAL low pval vdrv 0 tb_drive

XLADDER tm refsel ref refs vddl 0 esswin_ladder

* bitlines held at VDD through a switch that opens at the rising edge, so every
* comparator decides 1 each cycle and all 16 kicks land on REF alike
VLEVEL level 0 pwl(0 0 1n {vdd})
.subckt bitline_hold level rbl pch pchb vdd vss
xn level pch rbl vss sg13_lv_nmos w=0.5u l=0.13u
xp level pchb rbl vdd sg13_lv_pmos w=1u l=0.13u
.ends

* column loads: bitline 21 fF as in the drawn column, q 15 fF
XH0 level rbl0 pch pchb vdrv 0 bitline_hold
XH1 level rbl1 pch pchb vdrv 0 bitline_hold
XH2 level rbl2 pch pchb vdrv 0 bitline_hold
XH3 level rbl3 pch pchb vdrv 0 bitline_hold
XH4 level rbl4 pch pchb vdrv 0 bitline_hold
XH5 level rbl5 pch pchb vdrv 0 bitline_hold
XH6 level rbl6 pch pchb vdrv 0 bitline_hold
XH7 level rbl7 pch pchb vdrv 0 bitline_hold
XH8 level rbl8 pch pchb vdrv 0 bitline_hold
XH9 level rbl9 pch pchb vdrv 0 bitline_hold
XH10 level rbl10 pch pchb vdrv 0 bitline_hold
XH11 level rbl11 pch pchb vdrv 0 bitline_hold
XH12 level rbl12 pch pchb vdrv 0 bitline_hold
XH13 level rbl13 pch pchb vdrv 0 bitline_hold
XH14 level rbl14 pch pchb vdrv 0 bitline_hold
XH15 level rbl15 pch pchb vdrv 0 bitline_hold
CRBL0 rbl0 0 21f
CRBL1 rbl1 0 21f
CRBL2 rbl2 0 21f
CRBL3 rbl3 0 21f
CRBL4 rbl4 0 21f
CRBL5 rbl5 0 21f
CRBL6 rbl6 0 21f
CRBL7 rbl7 0 21f
CRBL8 rbl8 0 21f
CRBL9 rbl9 0 21f
CRBL10 rbl10 0 21f
CRBL11 rbl11 0 21f
CRBL12 rbl12 0 21f
CRBL13 rbl13 0 21f
CRBL14 rbl14 0 21f
CRBL15 rbl15 0 21f
CQ0 q0 0 15f
CQ1 q1 0 15f
CQ2 q2 0 15f
CQ3 q3 0 15f
CQ4 q4 0 15f
CQ5 q5 0 15f
CQ6 q6 0 15f
CQ7 q7 0 15f
CQ8 q8 0 15f
CQ9 q9 0 15f
CQ10 q10 0 15f
CQ11 q11 0 15f
CQ12 q12 0 15f
CQ13 q13 0 15f
CQ14 q14 0 15f
CQ15 q15 0 15f

XC0 rbl0 ref refs pchb strobe tm preset pval q0 vdd 0 esswin_comparator
XC1 rbl1 ref refs pchb strobe tm preset pval q1 vdd 0 esswin_comparator
XC2 rbl2 ref refs pchb strobe tm preset pval q2 vdd 0 esswin_comparator
XC3 rbl3 ref refs pchb strobe tm preset pval q3 vdd 0 esswin_comparator
XC4 rbl4 ref refs pchb strobe tm preset pval q4 vdd 0 esswin_comparator
XC5 rbl5 ref refs pchb strobe tm preset pval q5 vdd 0 esswin_comparator
XC6 rbl6 ref refs pchb strobe tm preset pval q6 vdd 0 esswin_comparator
XC7 rbl7 ref refs pchb strobe tm preset pval q7 vdd 0 esswin_comparator
XC8 rbl8 ref refs pchb strobe tm preset pval q8 vdd 0 esswin_comparator
XC9 rbl9 ref refs pchb strobe tm preset pval q9 vdd 0 esswin_comparator
XC10 rbl10 ref refs pchb strobe tm preset pval q10 vdd 0 esswin_comparator
XC11 rbl11 ref refs pchb strobe tm preset pval q11 vdd 0 esswin_comparator
XC12 rbl12 ref refs pchb strobe tm preset pval q12 vdd 0 esswin_comparator
XC13 rbl13 ref refs pchb strobe tm preset pval q13 vdd 0 esswin_comparator
XC14 rbl14 ref refs pchb strobe tm preset pval q14 vdd 0 esswin_comparator
XC15 rbl15 ref refs pchb strobe tm preset pval q15 vdd 0 esswin_comparator

* KLU gives the same figures as the default solver here, 20% sooner
.option klu
.tran 0.2n 1100n
.control
save v(ref) v(refsel) v(tm) v(pchb) v(vddl) i(vddl)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata settle.txt v(ref) v(refsel) v(tm) v(pchb) v(vddl) i(vddl)
.endc
.end
