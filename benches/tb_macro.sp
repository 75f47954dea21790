* the whole macro in its read-bench harness, shared by the read and REF-under-data
* benches: supplies, test controls held low, the macro and its Q loads

* supplies from a ramp, the macro's own so that its energy is seen alone, and
* one a block, so that the energy of each is seen too. the macro's blocks are
* its own netlist with the supply pins apart (esswin_blocks)
VCTL vdd_ctl 0 pwl(0 0 1n {vdd})
VRDEC vdd_rdec 0 pwl(0 0 1n {vdd})
VWDEC vdd_wdec 0 pwl(0 0 1n {vdd})
VLAD vdd_lad 0 pwl(0 0 1n {vdd})
VCOL vdd_col 0 pwl(0 0 1n {vdd})
VWD vdd_wd 0 pwl(0 0 1n {vdd})
VDRV vdrv 0 pwl(0 0 1n {vdd})

* test controls held low
VS_LOW s_low 0 0
XS_TM s_low tm vdrv 0 tb_drive
XS_REFSEL s_low refsel vdrv 0 tb_drive
XS_PRESET s_low preset vdrv 0 tb_drive
XS_PVAL s_low pval vdrv 0 tb_drive

XMACRO clk re ra0 ra1 ra2 ra3 we wa0 wa1 wa2 wa3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tm refsel preset pval vdd_ctl vdd_rdec vdd_wdec vdd_lad vdd_col vdd_wd 0 esswin_blocks

* q loads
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
