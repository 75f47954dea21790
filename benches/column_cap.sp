esswin column capacitance bench: the read bitline and the sampled reference node, small signal
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/spice/esswin_ladder.sp

VDD vdd 0 {vdd}

* every cell is held at 0 by its write port, so the operating point is unique;
* PCHB is high (precharge and sampling switch open) and the keeper holds RBL
VHIGH high 0 {vdd}
VLOW low 0 0
VPCHB pchb_in 0 {vdd}
XPCHB pchb_in pchb vdd 0 tb_drive
XWWL high wwl vdd 0 tb_drive
XWBL low wbl vdd 0 tb_drive
XWBLB high wblb vdd 0 tb_drive
XPRESET high preset vdd 0 tb_drive
XIDLE low idle vdd 0 tb_drive

XCOL idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ wbl wblb rbl pchb idle ref refs idle preset idle q vdd 0 esswin_column
XLAD idle idle ref refs vdd 0 esswin_ladder
CQ q 0 15f

* the comparator's own RBL input: a lone comparator on a lone precharge, less
* that precharge alone
XPRE2 rbl2 pchb vdd 0 esswin_precharge
XCMP2 rbl2 ref2 refs2 pchb idle idle preset idle q2 vdd 0 esswin_comparator
XLAD2 idle idle ref2 refs2 vdd 0 esswin_ladder
CQ2 q2 0 15f
XPRE3 rbl3 pchb vdd 0 esswin_precharge

* the keeper's half latch can settle low in an operating point, so each probed
* bitline is also held at VDD through a kit resistor, whose own capacitance a
* lone copy gives
XBIAS rbl vdd 0 rppd w=0.5u l=20u b=0
XBIAS2 rbl2 vdd 0 rppd w=0.5u l=20u b=0
XBIAS3 rbl3 vdd 0 rppd w=0.5u l=20u b=0
XBIAS4 rbl4 vdd 0 rppd w=0.5u l=20u b=0

* small-signal probes, no bias of their own
IRBL 0 rbl dc 0 ac 1
IRBL2 0 rbl2 dc 0 ac 1
IRBL3 0 rbl3 dc 0 ac 1
IRBL4 0 rbl4 dc 0 ac 1
IREF2 0 ref2 dc 0 ac 1

* 10 MHz keeps the sampling switch's RC out of the reading
.control
op
let rbl_bias_v = v(rbl)
let sample_bias_v = v(ref2)
print rbl_bias_v sample_bias_v
ac lin 1 10meg 10meg
alter vpchb dc=0
ac lin 1 10meg 10meg
let w = 2 * pi * 10e6
let c_rbl = (imag(1 / ac1.v(rbl)) - imag(1 / ac1.v(rbl4))) / w
let c_input = (imag(1 / ac1.v(rbl2)) - imag(1 / ac1.v(rbl3))) / w
let c_sample_node = (imag(1 / v(ref2)) - imag(1 / ac1.v(ref2))) / w
* the input pair is symmetric, so the sampled node less the comparator's own RBL
* input is what must equal the bitline outside the comparator
let c_rbl_total_ff = 1e15 * c_rbl
let c_rbl_outside_ff = 1e15 * (c_rbl - c_input)
let c_input_ff = 1e15 * c_input
let c_sample_node_ff = 1e15 * c_sample_node
let c_sample_ff = 1e15 * (c_sample_node - c_input)
let sample_mismatch_pct = 100 * (c_sample_ff / c_rbl_outside_ff - 1)
print c_rbl_total_ff c_rbl_outside_ff c_input_ff c_sample_node_ff c_sample_ff sample_mismatch_pct
.endc
.end
