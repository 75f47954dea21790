esswin sense bench: bitline levels at strobe against the comparator's own trip point
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/benches/sense_vectors.sp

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
XLAD tm refsel ref vddm 0 esswin_ladder
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl wblb rbl pchb strobe ref tm preset pval q vddm 0 esswin_column
XWD d latch wph widle wbl wblb vddm 0 esswin_write_driver

* bitline level switch, closed while force is high and the precharge is on,
* so the bitline floats from the moment the precharge lets go
.param level=0.9
VLEVEL level 0 {level}
VS_FORCE s_force 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
XS_FORCE s_force force vdrv 0 tb_drive
XFB force force_b vdrv 0 tb_inv
xfp1 gate_n1 pchb vdrv vdrv sg13_lv_pmos w=1u l=0.13u
xfp2 gate force_b gate_n1 vdrv sg13_lv_pmos w=1u l=0.13u
xfn1 gate pchb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfn2 gate force_b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XGB gate gate_b vdrv 0 tb_inv
xsn level gate rbl 0 sg13_lv_nmos w=2u l=0.13u
xsp level gate_b rbl vdrv sg13_lv_pmos w=2u l=0.13u

* the other 15 columns as gate loads on each wordline
.subckt tb_wordline_load rwl wwl vss
xread vss rwl vss vss sg13_lv_nmos w=7.5u l=0.13u ng=15
xwrite vss wwl vss vss sg13_lv_nmos w=9u l=0.13u ng=30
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

* estimated wire loads, as in the macro, neighbours held at vdd
CRBL rbl 0 9f
CRW rbl wbl 0.5f
CRWB rbl wblb 0.5f
CWBL wbl 0 8f
CWBLB wblb 0 8f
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
CPCHB pchb 0 70f
CSTROBE strobe 0 110f
CLATCH latch 0 90f
CWIDLE widle 0 30f
CWPH wph 0 30f
CREF ref 0 20f
CQ q 0 15f

.csparam supply={vdd}
.csparam run_stop={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* reads, with a first probe
save v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)
tran 100p $&run_stop
wrdata sense_main.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)

* trip point of the probe cycle by bisection on the forced level
let low = 0.75 * $&supply - 0.25
let high = 0.75 * $&supply + 0.1
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam level = $&middle
  reset
  tran 100p 15n
  let decision = -1
  meas tran decision find v(q) at=14.5n
  if decision < 0
    echo probe measure failed
    quit 1
  end
  wrdata sense_probe_$&step.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(xcol.xcmp.ref_sample)
  if decision > 0.5 * $&supply
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
.endc
.end
