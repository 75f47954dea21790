esswin sense bench: bitline levels at strobe against the comparator's own trip point
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/benches/sense_vectors.sp

* supplies from a ramp, and the cells written through their write port long
* before the first edge at 260 ns, which waits for the ladder: a failed operating
* point silently becomes a transient one, and an idle start is cheap to simulate
VDDM vddm 0 pwl(0 0 1n {vdd})
VDRV vdrv 0 pwl(0 0 1n {vdd})
VS_LOW s_low 0 0
XS_TM s_low tm vdrv 0 tb_drive
XS_REFSEL s_low refsel vdrv 0 tb_drive
XS_PRESET s_low preset vdrv 0 tb_drive
XS_PVAL s_low pval vdrv 0 tb_drive
XS_WE s_low we vdrv 0 tb_drive

XCTL clk re we rph wph pchb strobe latch widle vddm 0 esswin_control
XRDEC ra0 ra1 ra2 ra3 rph latch rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vddm 0 esswin_decoder
XLAD tm refsel ref refs vddm 0 esswin_ladder
XCOL rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wbl wblb rbl pchb strobe ref refs tm preset pval q vddm 0 esswin_column

* writes: every row 0 from 1.5 to 2.7 ns, then row 0 to 1 from 3 to 4.2 ns
VS_WWL0 s_wwl0 0 pwl(0 0 1.45n 0 1.55n {vdd} 2.65n {vdd} 2.75n 0 2.95n 0 3.05n {vdd} 4.15n {vdd} 4.25n 0)
VS_WWLN s_wwln 0 pwl(0 0 1.45n 0 1.55n {vdd} 2.65n {vdd} 2.75n 0)
VS_WBL s_wbl 0 pwl(0 0 2.85n 0 2.95n {vdd})
VS_WBLB s_wblb 0 pwl(0 0 0.9n 0 1n {vdd} 2.85n {vdd} 2.95n 0 4.35n 0 4.45n {vdd})
* the write bitline drivers overpower the sixteen cells written at once
.subckt tb_bitline_drive in out vdd vss
x1 in mid vdd vss tb_inv
xp out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xn out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends
XS_WBL s_wbl wbl vdrv 0 tb_bitline_drive
XS_WBLB s_wblb wblb vdrv 0 tb_bitline_drive
XS_WWL0 s_wwl0 wwl0 vdrv 0 tb_drive
XS_WWL1 s_wwln wwl1 vdrv 0 tb_drive
XS_WWL2 s_wwln wwl2 vdrv 0 tb_drive
XS_WWL3 s_wwln wwl3 vdrv 0 tb_drive
XS_WWL4 s_wwln wwl4 vdrv 0 tb_drive
XS_WWL5 s_wwln wwl5 vdrv 0 tb_drive
XS_WWL6 s_wwln wwl6 vdrv 0 tb_drive
XS_WWL7 s_wwln wwl7 vdrv 0 tb_drive
XS_WWL8 s_wwln wwl8 vdrv 0 tb_drive
XS_WWL9 s_wwln wwl9 vdrv 0 tb_drive
XS_WWL10 s_wwln wwl10 vdrv 0 tb_drive
XS_WWL11 s_wwln wwl11 vdrv 0 tb_drive
XS_WWL12 s_wwln wwl12 vdrv 0 tb_drive
XS_WWL13 s_wwln wwl13 vdrv 0 tb_drive
XS_WWL14 s_wwln wwl14 vdrv 0 tb_drive
XS_WWL15 s_wwln wwl15 vdrv 0 tb_drive

* probe levels, one a cycle from the third read on, each changed 2 ns before
* its edge
.param first=0.8 base=0.8 step=0.008 correction=0
VLEVEL level 0 pwl(0 {first} 272.95n {first} 273.05n {base+0*step} 277.95n {base+0*step} 278.05n {base+1*step} 282.95n {base+1*step} 283.05n {base+2*step} 287.95n {base+2*step} 288.05n {base+3*step} 292.95n {base+3*step} 293.05n {base+4*step} 297.95n {base+4*step} 298.05n {base+5*step} 302.95n {base+5*step} 303.05n {base+6*step} 307.95n {base+6*step} 308.05n {base+7*step} 312.95n {base+7*step} 313.05n {base+8*step} 317.95n {base+8*step} 318.05n {base+9*step} 322.95n {base+9*step} 323.05n {base+10*step})

* level switch, on from the end of the previous read until 0.15 ns before
* STROBE, so the level is held once the precharge lets go and the comparator
* decides on a floating bitline that carries its own kick. held until STROBE, the
* bitline would absorb the kick that the sampled reference takes, and the trip
* point would move by tens of mV. the release time comes from a first short run.
* the keeper sources a few uA into the held bitline, so the switch is a
* thick-oxide nmos with its gate at 3.3 V, about 1 kohm for a small junction on
* rbl; a wide nmos turns it off fast and a weak pmos turns it on
.param release=1n
VHV vhv 0 pwl(0 0 1n 3.3)
VS_FORCE s_force 0 pulse(0 {vdd} 267.6n 50p 50p {2.35n+release} 5n)
XS_FORCE s_force force vdrv 0 tb_drive
XFORCEB force force_b vdrv 0 tb_inv
xpull switch 0 vhv vhv sg13_hv_pmos w=0.3u l=2u
xdrop switch force_b 0 0 sg13_hv_nmos w=10u l=0.45u
xsn level switch rbl 0 sg13_hv_nmos w=3u l=0.45u

* the release and the keeper move the floating bitline by a few mV before the
* strobe. the fine sweep's source sits that much below its target, as measured
* near the estimate in the coarse sweep, and target is the level aimed at
BTARGET target 0 v=v(level)+{correction}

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

* wordline wire across the other columns, and the control nets; the column's
* bitlines are extracted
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
* the other 15 columns on PCHB and STROBE: one extracted column takes 12.4 and
* 13.2 fF (charge into each pin on a full swing at tt, 12.3 and 12.5 fF at
* ss_cold), and 30 fF of wire joins the blocks, as in the whole macro
CPCHB pchb 0 216f
CSTROBE strobe 0 228f
CLATCH latch 0 90f
CREF ref 0 20f
CQ q 0 15f

* trapezoidal at 1e-3: the trip point compares reads of one circuit, whose
* errors are common, and runs three times faster than gear at 1e-4. every
* supply starts at 0 V, so the all-zero start of uic is the true one
.option method=trap reltol=1e-3

.csparam supply={vdd}
.csparam run_stop={tstop}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(vddm) v(rbl) v(strobe) v(switch) v(q) v(ref) v(level) v(target) v(xcol.xcmp.ref_sample) v(xcol.xcmp.x1) v(xcol.xcmp.x2)

* strobe delay from the read of row 0, once the ladder has settled. loop state
* and levels live in the const plot, because every tran makes a new plot
let half = 0.5 * supply
let sense = 0.75 * supply
let release_at = 1e-9
let first_level = sense
let base_level = sense
let estimate = sense
let level_at = sense
let index = 0
let correction = 0
let near = 0
tran 20p 264n 0 100p uic
meas tran clock_at when v(clk)=$&const.half rise=1
meas tran strobe_at when v(strobe)=$&const.half rise=1
let const.release_at = strobe_at - clock_at - 0.15e-9
alterparam release = $&const.release_at

* coarse: 12 levels 16 mV apart from 100 mV below VSENSE to 76 mV above it.
* over 40 samples at ss_cold the trip point lay from 21 mV below the sampled
* reference to 41 mV above it; a sweep that stopped 21 mV above it left two
* samples without a figure
let const.first_level = const.sense - 0.10
let const.base_level = const.sense - 0.084
alterparam first = $&const.first_level
alterparam base = $&const.base_level
alterparam step = 0.016
reset
tran 20p $&run_stop 0 100p uic
wrdata sense_coarse.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(level) v(target) v(xcol.xcmp.ref_sample) v(xcol.xcmp.x1) v(xcol.xcmp.x2)

* the trip estimate is half a step above the last level read as 0
let const.estimate = const.first_level - 0.008
let const.index = 0
while const.index < 12
  let at = 1e-9 * (260 + 5 * (const.index + 2) + 4.5)
  meas tran bit find v(q) at=$&at
  let const.level_at = const.first_level
  if const.index > 0
    let const.level_at = const.base_level + 0.016 * (const.index - 1)
  end
  if bit < const.half
    let const.estimate = const.level_at + 0.008
  end
  let const.index = const.index + 1
end

* release error: bitline less its source 0.1 ns before the strobe, averaged
* over the coarse probes within 24 mV of the estimate
let const.index = 0
while const.index < 12
  let const.level_at = const.first_level
  if const.index > 0
    let const.level_at = const.base_level + 0.016 * (const.index - 1)
  end
  if abs(const.level_at - const.estimate) < 0.024
    let edge = 1e-9 * (260 + 5 * (const.index + 2))
    meas tran probe_strobe when v(strobe)=$&const.half rise=1 td=$&edge
    let before = probe_strobe - 0.1e-9
    meas tran probe_rbl find v(rbl) at=$&before
    meas tran probe_level find v(level) at=$&before
    let const.correction = const.correction + probe_rbl - probe_level
    let const.near = const.near + 1
  end
  let const.index = const.index + 1
end
let const.correction = const.correction / const.near

* fine: one read 40 mV below the estimate, then 2 mV steps across it
let const.first_level = const.estimate - 0.04 - const.correction
let const.base_level = const.estimate - 0.01 - const.correction
alterparam first = $&const.first_level
alterparam base = $&const.base_level
alterparam step = 0.002
alterparam correction = $&const.correction
reset
tran 20p $&run_stop 0 100p uic
wrdata sense_fine.txt v(clk) v(vddm) v(rbl) v(strobe) v(q) v(ref) v(level) v(target) v(xcol.xcmp.ref_sample) v(xcol.xcmp.x1) v(xcol.xcmp.x2)
.endc
.end
