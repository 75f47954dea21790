esswin sense bench: bitline levels at strobe against the comparator's own trip point
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/benches/sense_vectors.sp

* the run starts from an operating point with the cells' states set by .ic,
* so the supply is steady from the start and the ladder is settled
VDDM vddm 0 {vdd}
VDRV vdrv 0 {vdd}
VS_LOW s_low 0 0
VS_HIGH s_high 0 {vdd}
XS_TM s_low tm vdrv 0 tb_drive
XS_REFSEL s_low refsel vdrv 0 tb_drive
XS_PRESET s_low preset vdrv 0 tb_drive
XS_PVAL s_low pval vdrv 0 tb_drive
XS_WE s_low we vdrv 0 tb_drive
XS_WBL s_high wbl vdrv 0 tb_drive
XS_WBLB s_high wblb vdrv 0 tb_drive

XCTL clk re we rph wph pchb strobe latch widle vddm 0 esswin_control
XRDEC ra0 ra1 ra2 ra3 rph latch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddm 0 esswin_decoder
XLAD tm refsel ref vddm 0 esswin_ladder
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl wblb rbl pchb strobe ref tm preset pval q vddm 0 esswin_column
XS_WWL0 s_low wwl0 vdrv 0 tb_drive
XS_WWL1 s_low wwl1 vdrv 0 tb_drive
XS_WWL2 s_low wwl2 vdrv 0 tb_drive
XS_WWL3 s_low wwl3 vdrv 0 tb_drive
XS_WWL4 s_low wwl4 vdrv 0 tb_drive
XS_WWL5 s_low wwl5 vdrv 0 tb_drive
XS_WWL6 s_low wwl6 vdrv 0 tb_drive
XS_WWL7 s_low wwl7 vdrv 0 tb_drive
XS_WWL8 s_low wwl8 vdrv 0 tb_drive
XS_WWL9 s_low wwl9 vdrv 0 tb_drive
XS_WWL10 s_low wwl10 vdrv 0 tb_drive
XS_WWL11 s_low wwl11 vdrv 0 tb_drive
XS_WWL12 s_low wwl12 vdrv 0 tb_drive
XS_WWL13 s_low wwl13 vdrv 0 tb_drive
XS_WWL14 s_low wwl14 vdrv 0 tb_drive
XS_WWL15 s_low wwl15 vdrv 0 tb_drive

* row 0 holds 1, the others 0
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd} v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd} v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd} v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)=0 v(xcol.xcell7.qb)={vdd} v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd} v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd} v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd} v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* bitline level switch for the probe reads, cycles 2 to 9, one level each.
* it opens about 0.25 ns after the precharge lets go, so the bitline floats
* at the level when the strobe fires
.param base=0.8 step=0.03
VLEVEL level 0 pwl(0 {base} 12.95n {base} 13.05n {base+0*step} 17.95n {base+0*step} 18.05n {base+1*step} 22.95n {base+1*step} 23.05n {base+2*step} 27.95n {base+2*step} 28.05n {base+3*step} 32.95n {base+3*step} 33.05n {base+4*step} 37.95n {base+4*step} 38.05n {base+5*step} 42.95n {base+5*step} 43.05n {base+6*step} 47.95n {base+6*step} 48.05n {base+7*step})
VS_FORCE s_force 0 pwl(0 0 12.9n 0 13n {vdd})
XS_FORCE s_force force vdrv 0 tb_drive
XD1 pchb pchb_d1 vdrv 0 tb_inv
XD2 pchb_d1 pchb_d2 vdrv 0 tb_inv
XD3 pchb_d2 pchb_d3 vdrv 0 tb_inv
XD4 pchb_d3 pchb_d4 vdrv 0 tb_inv
XD5 pchb_d4 pchb_d5 vdrv 0 tb_inv
CD1 pchb_d1 0 10f
CD2 pchb_d2 0 10f
CD3 pchb_d3 0 10f
CD4 pchb_d4 0 10f
xfp1 gate_b force vdrv vdrv sg13_lv_pmos w=1u l=0.13u
xfp2 gate_b pchb_d5 vdrv vdrv sg13_lv_pmos w=1u l=0.13u
xfn1 gate_b force gate_n1 0 sg13_lv_nmos w=1u l=0.13u
xfn2 gate_n1 pchb_d5 0 0 sg13_lv_nmos w=1u l=0.13u
XGB gate_b gate vdrv 0 tb_inv
xsn level gate rbl 0 sg13_lv_nmos w=2u l=0.13u
xsp level gate_b rbl vdrv sg13_lv_pmos w=2u l=0.13u

* the other 15 columns as gate loads on each read wordline
.subckt tb_wordline_load rwl vss
xread vss rwl vss vss sg13_lv_nmos w=7.5u l=0.13u ng=15
.ends
XLOAD0 rwl0 0 tb_wordline_load
XLOAD1 rwl1 0 tb_wordline_load
XLOAD2 rwl2 0 tb_wordline_load
XLOAD3 rwl3 0 tb_wordline_load
XLOAD4 rwl4 0 tb_wordline_load
XLOAD5 rwl5 0 tb_wordline_load
XLOAD6 rwl6 0 tb_wordline_load
XLOAD7 rwl7 0 tb_wordline_load
XLOAD8 rwl8 0 tb_wordline_load
XLOAD9 rwl9 0 tb_wordline_load
XLOAD10 rwl10 0 tb_wordline_load
XLOAD11 rwl11 0 tb_wordline_load
XLOAD12 rwl12 0 tb_wordline_load
XLOAD13 rwl13 0 tb_wordline_load
XLOAD14 rwl14 0 tb_wordline_load
XLOAD15 rwl15 0 tb_wordline_load

* estimated wire loads, as in the macro, neighbours held at vdd
CRBL rbl 0 9f
CRW rbl wbl 0.5f
CRWB rbl wblb 0.5f
CWBL wbl 0 8f
CWBLB wblb 0 8f
CRWL0 rwl0 0 8f
CRWL1 rwl1 0 8f
CRWL2 rwl2 0 8f
CRWL3 rwl3 0 8f
CRWL4 rwl4 0 8f
CRWL5 rwl5 0 8f
CRWL6 rwl6 0 8f
CRWL7 rwl7 0 8f
CRWL8 rwl8 0 8f
CRWL9 rwl9 0 8f
CRWL10 rwl10 0 8f
CRWL11 rwl11 0 8f
CRWL12 rwl12 0 8f
CRWL13 rwl13 0 8f
CRWL14 rwl14 0 8f
CRWL15 rwl15 0 8f
CPCHB pchb 0 70f
CSTROBE strobe 0 110f
CLATCH latch 0 90f
CREF ref 0 20f
CQ q 0 15f

* trapezoidal at 1e-3: the trip point compares reads of one circuit, whose
* errors are common, and runs three times faster than gear at 1e-4
.option method=trap reltol=1e-3

.csparam supply={vdd}
.csparam run_stop={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)

* loop state lives in the const plot, because every tran makes a new plot
let base = 0.75 * supply - 0.15
let last_zero = base - 0.03
let index = 0

* coarse steps across the expected trip point
alterparam base = $&base
alterparam step = 0.03
reset
tran 100p $&run_stop
wrdata sense_coarse.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)

* fine steps up from the last level read as 0
while const.index < 8
  let at = 9.5e-9 + 5e-9 * (const.index + 2)
  meas tran bit find v(q) at=$&at
  if bit < 0.5 * const.supply
    let const.last_zero = const.base + 0.03 * const.index
  end
  let const.index = const.index + 1
end
alterparam base = $&const.last_zero
alterparam step = 0.0043
reset
tran 100p $&run_stop
wrdata sense_fine.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)
.endc
.end
