.subckt esswin_ladder TM REFSEL REF REFS VDD VSS

* sense string, twelve 6 kohm segments
* 72 kohm keeps it near 0.1 pJ a read at tt; it settles in tens of ns behind its
* 13.5 kohm at VSENSE, which the benches wait for after power-up and after TM falls
XRS1 VSS s1 VSS rppd w=1u l=23u b=0
XRS2 s1 s2 VSS rppd w=1u l=23u b=0
XRS3 s2 s3 VSS rppd w=1u l=23u b=0
XRS4 s3 s4 VSS rppd w=1u l=23u b=0
XRS5 s4 s5 VSS rppd w=1u l=23u b=0
XRS6 s5 s6 VSS rppd w=1u l=23u b=0
XRS7 s6 s7 VSS rppd w=1u l=23u b=0
XRS8 s7 s8 VSS rppd w=1u l=23u b=0
XRS9 s8 vsense VSS rppd w=1u l=23u b=0
XRS10 vsense s10 VSS rppd w=1u l=23u b=0
XRS11 s10 s11 VSS rppd w=1u l=23u b=0
XRS12 s11 VDD VSS rppd w=1u l=23u b=0

* test string, twelve 1.6 kohm segments, on only in test mode
* 19.2 kohm: 75 uA at ff_hot and 1.32 V, 4.7 kohm at the VLO tap at ss_cold.
* it has taps of its own and is cut at both ends, because a string cut at its
* top alone pulls every shared tap toward VSS
XMP_TESTHEAD thead tmb VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14 $ 90 ohm at ss_cold
* the end segments are shorter by the foot's and the header's resistance, so the
* taps sit on VDD/12 steps: at full length VHI lay 3.1 mV and VLO 1.7 mV low
* at ss_cold. trimmed, the taps lie within -0.4 to +1.2 mV over the corners
XRT1 tfoot t1 VSS rppd w=2u l=11.59u b=0
XRT2 t1 t2 VSS rppd w=2u l=12.12u b=0
XRT3 t2 t3 VSS rppd w=2u l=12.12u b=0
XRT4 t3 t4 VSS rppd w=2u l=12.12u b=0
XRT5 t4 t5 VSS rppd w=2u l=12.12u b=0
XRT6 t5 t6 VSS rppd w=2u l=12.12u b=0
XRT7 t6 t7 VSS rppd w=2u l=12.12u b=0
XRT8 t7 vlo VSS rppd w=2u l=12.12u b=0
XRT9 vlo t9 VSS rppd w=2u l=12.12u b=0
XRT10 t9 vhi VSS rppd w=2u l=12.12u b=0
XRT11 vhi t11 VSS rppd w=2u l=12.12u b=0
XRT12 t11 thead VSS rppd w=2u l=11.51u b=0
XMN_TESTFOOT tfoot tmbuf VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 $ 80 ohm at ss_cold

* steering string for the hysteresis hold gates, switched as the test string
* their preset charge lands here instead of on REF; its error sets h only
XMP_STEERHEAD rhead tmb VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14
* end segments trimmed as in the test string
XRR1 rfoot r1 VSS rppd w=2u l=11.59u b=0
XRR2 r1 r2 VSS rppd w=2u l=12.12u b=0
XRR3 r2 r3 VSS rppd w=2u l=12.12u b=0
XRR4 r3 r4 VSS rppd w=2u l=12.12u b=0
XRR5 r4 r5 VSS rppd w=2u l=12.12u b=0
XRR6 r5 r6 VSS rppd w=2u l=12.12u b=0
XRR7 r6 r7 VSS rppd w=2u l=12.12u b=0
XRR8 r7 rlo VSS rppd w=2u l=12.12u b=0
XRR9 rlo r9 VSS rppd w=2u l=12.12u b=0
XRR10 r9 rhi VSS rppd w=2u l=12.12u b=0
XRR11 rhi r11 VSS rppd w=2u l=12.12u b=0
XRR12 r11 rhead VSS rppd w=2u l=11.51u b=0
XMN_STEERFOOT rfoot tmbuf VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5

* select decode
XMP_TMB tmb TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_TMB tmb TM VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_TMBUF tmbuf tmb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_TMBUF tmbuf tmb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_RSB refselb REFSEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_RSB refselb REFSEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u

XMP_HIB1 hib TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP_HIB2 hib REFSEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_HIB1 hib TM hi_stack VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_HIB2 hi_stack REFSEL VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_HI hi hib VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_HI hi hib VSS VSS sg13_lv_nmos w=0.6u l=0.13u

XMP_LOB1 lob TM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMP_LOB2 lob refselb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_LOB1 lob TM lo_stack VSS sg13_lv_nmos w=0.6u l=0.13u
XMN_LOB2 lo_stack refselb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMP_LO lo lob VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMN_LO lo lob VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* reference mux
* the pmos carries the taps: at VLO and 1.08 V the nmos has 0.36 V of gate drive;
* 16 um keeps the switch near 0.7 kohm there at ss_cold
XMN_MUXSENSE vsense tmb REF VSS sg13_lv_nmos w=1u l=0.13u
XMP_MUXSENSE vsense tmbuf REF VDD sg13_lv_pmos w=16u l=0.13u ng=8
XMN_MUXHI vhi hi REF VSS sg13_lv_nmos w=1u l=0.13u
XMP_MUXHI vhi hib REF VDD sg13_lv_pmos w=16u l=0.13u ng=8
XMN_MUXLO vlo lo REF VSS sg13_lv_nmos w=1u l=0.13u
XMP_MUXLO vlo lob REF VDD sg13_lv_pmos w=16u l=0.13u ng=8

* steering mux, REFS floats in sense mode where no hold gate is driven
XMN_STEERHI rhi hi REFS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_STEERHI rhi hib REFS VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN_STEERLO rlo lo REFS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_STEERLO rlo lob REFS VDD sg13_lv_pmos w=4u l=0.13u ng=2

* step boost
* each select edge swings one of these against REF by a full VDD, which moves REF
* about VDD/12 per tap at once and leaves the string only the rest to settle. they
* are mim like the decoupling, so the ratio holds over the corners; the settle bench
* checks the landing with the comparators' MOS sampling capacitors attached
XMP_BOOSTHI boosthi hib VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_BOOSTHI boosthi hib VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_BOOSTLO boostlo lo VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_BOOSTLO boostlo lo VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC_BOOSTHI REF boosthi cap_cmim w=10.2u l=10.2u
XC_BOOSTLO REF boostlo cap_cmim w=10.2u l=10.2u
* a tenth of what REF carries with 16 comparators; lands within 8 mV of the tap

* decoupling
XC_DECAP REF VSS cap_cmim w=27.3u l=27.3u
* 1.0 pF at the bcs corner
XC_STEERCAP REFS VSS cap_cmim w=14u l=14u
* 0.3 pF, about twenty times the hold nodes that a preset charges

.ends
