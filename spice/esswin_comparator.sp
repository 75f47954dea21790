.subckt esswin_comparator RBL REF PCHB STROBE TM PRESET PVAL Q VDD VSS

* reference sampling
xpchinv pch PCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpchinvp pch PCHB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsamplen REF pch ref_sample VSS sg13_lv_nmos w=0.3u l=0.13u
xsamplep REF PCHB ref_sample VDD sg13_lv_pmos w=0.3u l=0.13u
* Matched to the total on RBL outside this cell (cells, precharge, wire), so the
* kick is common mode. A gate capacitor follows the input pair's oxide across
* corners, where a mim cap moves 10% against it. Retune once the column is extracted.
xcsample VSS ref_sample VSS VSS sg13_lv_nmos w=2u l=0.74u ng=2

* strongarm latch
xtail common STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
xin1 d1 RBL common VSS sg13_lv_nmos w=4u l=0.25u ng=4 $ w*l of 1 um2 for offset
xin2 d2 ref_sample common VSS sg13_lv_nmos w=4u l=0.25u ng=4 $ w*l of 1 um2 for offset
xlatchn1 x1 x2 d1 VSS sg13_lv_nmos w=2u l=0.13u
xlatchn2 x2 x1 d2 VSS sg13_lv_nmos w=2u l=0.13u
xlatchp1 x1 x2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xlatchp2 x2 x1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xresetx1 x1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xresetx2 x2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xresetd1 d1 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xresetd2 d2 STROBE VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* hysteresis pair, on only in test mode
* The held side's device is switched in by the strobe, so its channel is charged
* before the evaluation and is not seen on d1 or d2 during reset.
xhgate1 d1 STROBE hyst1 VSS sg13_lv_nmos w=0.15u l=0.9u $ limits h at ff
xhyst1 hyst1 hold1 VSS VSS sg13_lv_nmos w=0.15u l=0.8u
xhgate2 d2 STROBE hyst2 VSS sg13_lv_nmos w=0.15u l=0.9u $ limits h at ff
xhyst2 hyst2 hold0 VSS VSS sg13_lv_nmos w=0.15u l=0.8u

* hysteresis steering
xtminvn tmb TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xtminvp tmb TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* The hold gates swing to REF, not VDD, so the pair's current follows the input
* pair's overdrive and h stays near 20 mV at both references and every corner.
xnor1pa nor1 tmb REF VDD sg13_lv_pmos w=0.6u l=0.13u
xnor1pb hold1 statebar nor1 VDD sg13_lv_pmos w=0.6u l=0.13u
xnor1na hold1 tmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor1nb hold1 statebar VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor0pa nor0 tmb REF VDD sg13_lv_pmos w=0.6u l=0.13u
xnor0pb hold0 state nor0 VDD sg13_lv_pmos w=0.6u l=0.13u
xnor0na hold0 tmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnor0nb hold0 state VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* preset decode
xpvinvn pvalb PVAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpvinvp pvalb PVAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xsetpa setb PRESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsetpb setb PVAL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsetna setb PRESET set1 VSS sg13_lv_nmos w=0.6u l=0.13u
xsetnb set1 PVAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xclrpa clrb PRESET VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xclrpb clrb pvalb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xclrna clrb PRESET clr1 VSS sg13_lv_nmos w=0.6u l=0.13u
xclrnb clr1 pvalb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* decision latch, nand3 each side
xstatepa state x1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xstatepb state statebar VDD VDD sg13_lv_pmos w=1u l=0.13u
xstatepc state setb VDD VDD sg13_lv_pmos w=1u l=0.13u
xstatena state setb state1 VSS sg13_lv_nmos w=2u l=0.13u
xstatenb state1 statebar state2 VSS sg13_lv_nmos w=2u l=0.13u
xstatenc state2 x1 VSS VSS sg13_lv_nmos w=2u l=0.13u $ x1 at the rail, so its load does not follow the state
xbarpa statebar x2 VDD VDD sg13_lv_pmos w=2u l=0.13u
xbarpb statebar state VDD VDD sg13_lv_pmos w=1u l=0.13u
xbarpc statebar clrb VDD VDD sg13_lv_pmos w=1u l=0.13u
xbarna statebar clrb bar1 VSS sg13_lv_nmos w=2u l=0.13u
xbarnb bar1 state bar2 VSS sg13_lv_nmos w=2u l=0.13u
xbarnc bar2 x2 VSS VSS sg13_lv_nmos w=2u l=0.13u

* q driver, one stage from statebar
xqoutn Q statebar VSS VSS sg13_lv_nmos w=2u l=0.13u $ 15 ff load
xqoutp Q statebar VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
