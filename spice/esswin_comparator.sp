.subckt esswin_comparator RBL REF REFS PCHB STROBE TM PRESET PVAL Q VDD VSS

* reference sampling
xpchinv pch PCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpchinvp pch PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsamplen REF pch ref_sample VSS sg13_lv_nmos w=0.3u l=0.13u
xsamplep REF PCHB ref_sample VDD sg13_lv_pmos w=0.3u l=0.13u
* sampling capacitor, matched to the 21.0 fF on RBL outside this cell in the
* drawn column (read access junctions, precharge, keeper, wire) so that the kick
* is common mode; the kick before the decision moves the trip point by about
* 10 to 15 mV per fF of mismatch. junction and gate together track the bitline
* over corners and from VLO to VHI. the gate's l is the trim, set on the
* extracted column 0.5 fF short of the bitline, because the drawn RBL couples
* more to d1 and common than the sampled reference does
xcjunction ref_sample VSS ref_sample VSS sg13_lv_nmos w=4u l=0.13u ng=2
xcgate VSS ref_sample VSS VSS sg13_lv_nmos w=2u l=0.50u

* strongarm latch
xtail common STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
* holds the tail node at VDD before the strobe; left floating it follows RBL
* and drags the sampled reference through the gate of xin2. it must hold while
* a bitline falling fast just before the strobe pulls the node through xin1
xresetc common STROBE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xin1 d1 RBL common VSS sg13_lv_nmos w=8u l=0.3u ng=4 $ 2.4 um2 each, 3.6 mV for the pair
xin2 d2 ref_sample common VSS sg13_lv_nmos w=8u l=0.3u ng=4
* the pair's gain before the latch fires is only about 1.3 at VHI and ss_cold,
* so the latch nmos counts 0.6 of its own mismatch at the input in sense mode
* and 0.8 to 1.2 at VHI in test mode. at 0.48 um2 each, one column of 640 at
* ss_cold tripped 50 mV above VHI; at 1.92 um2 the decision at 2 mV took 0.91 ns.
* short latch devices regenerate slowly at ss_cold, where their threshold sits
* near VDD/2
xlatchn1 x1 x2 d1 VSS sg13_lv_nmos w=3.6u l=0.3u ng=3
xlatchn2 x2 x1 d2 VSS sg13_lv_nmos w=3.6u l=0.3u ng=3
xlatchp1 x1 x2 VDD VDD sg13_lv_pmos w=0.6u l=0.2u $ counts 0.1 at the input
xlatchp2 x2 x1 VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xresetx1 x1 STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xresetx2 x2 STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xresetd1 d1 STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xresetd2 d2 STROBE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* hysteresis pair, on only in test mode
* the strobe device keeps the held side's channel off d1 and d2 during reset;
* hung there, its capacitance outweighs its current and the hysteresis turns negative.
* the device on the hold gate, which swings to REFS, is as long as the strobe device,
* so h follows the input pair's overdrive: 18 to 22 mV over the corners at VHI and VLO.
* with the strobe device setting the current alone, h reached 34 mV at VLO.
* both stay 0.15u wide: at 0.3u the same h needs four times the gate area on
* STROBE or on the hold gates, which charge from REFS
xhgate1 d1 STROBE hyst1 VSS sg13_lv_nmos w=0.15u l=0.9u
xhyst1 hyst1 hold1 VSS VSS sg13_lv_nmos w=0.15u l=0.8u
xhgate2 d2 STROBE hyst2 VSS sg13_lv_nmos w=0.15u l=0.9u
xhyst2 hyst2 hold0 VSS VSS sg13_lv_nmos w=0.15u l=0.8u

* hysteresis steering
xtminvn tmb TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtminvp tmb TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* the hold gates swing to REFS, a copy of the selected tap, so that the pair's
* current follows the input pair's overdrive. charging them from REF itself
* pulled REF 27 to 102 mV down after each preset once drawn
xnor1pa nor1 tmb REFS VDD sg13_lv_pmos w=0.3u l=0.13u
xnor1pb hold1 statebar nor1 VDD sg13_lv_pmos w=0.3u l=0.13u
xnor1na hold1 tmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor1nb hold1 statebar VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor0pa nor0 tmb REFS VDD sg13_lv_pmos w=0.3u l=0.13u
xnor0pb hold0 state nor0 VDD sg13_lv_pmos w=0.3u l=0.13u
xnor0na hold0 tmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor0nb hold0 state VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output buffers
* x1 and x2 each drive one inverter and nothing else, so their load does not
* depend on the held decision (a latch gate on x1 moved the trip point by 2 to 6 mV).
* the pmos is twice the nmos, so the inverter trips while the falling x node is
* still high: at VLO and ss_cold x falls slowly, and with equal devices set and
* rst rose 0.45 ns after x crossed half the supply (0.34 ns now, one comparator
* with its extracted wiring deciding 55 mV below VLO after a preset of 1)
xsetn set x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsetp set x1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xrstn rst x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrstp rst x2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* preset decode, pset = PRESET and PVAL, pclr = PRESET and not PVAL
xprbn presetb PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xprbp presetb PRESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpvbn pvalb PVAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpvbp pvalb PVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpsetpa psetm presetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpsetpb pset pvalb psetm VDD sg13_lv_pmos w=0.3u l=0.13u
xpsetna pset presetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpsetnb pset pvalb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpclrpa pclrm presetb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xpclrpb pclr PVAL pclrm VDD sg13_lv_pmos w=0.3u l=0.13u
xpclrna pclr presetb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpclrnb pclr PVAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* decision latch, nor2 each side, with the preset as a third pull-down
* a third series pull-up slowed Q by 0.3 ns at ss_cold. the preset device is twice
* the width of the two-high pull-up stack it overrides, and only until the other
* side turns that stack off. the set and rst pull-downs are 0.6 um: at 0.3 um
* state fell 0.3 ns after rst at ss_cold with the drawn loads (0.18 ns now)
xsbpa sb1 set VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xsbpb statebar state sb1 VDD sg13_lv_pmos w=0.8u l=0.13u
xsbna statebar set VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsbnb statebar state VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsbnc statebar pset VSS VSS sg13_lv_nmos w=0.8u l=0.13u
xstpa st1 rst VDD VDD sg13_lv_pmos w=0.8u l=0.13u
xstpb state statebar st1 VDD sg13_lv_pmos w=0.8u l=0.13u
xstna state rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xstnb state statebar VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xstnc state pclr VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* q driver from state through a small inverter, so that no latch node carries
* the driver's gates; on statebar they made Q fall 0.66 ns after the decision
* at ss_cold
xqinvn qb state VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xqinvp qb state VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xqoutn Q qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u $ 15 ff load
xqoutp Q qb VDD VDD sg13_lv_pmos w=1.6u l=0.13u
.ends
