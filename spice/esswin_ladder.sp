.subckt esswin_ladder TM REFSEL REF VDD VSS

* string, twelve equal 1.6 kohm segments
* 19.2 kohm at tt: 75 uA at ff_hot and 1.32 V, 4.7 kohm at the VLO tap at ss_cold
XR1 VSS t1 VSS rppd w=2u l=12.12u b=0
XR2 t1 t2 VSS rppd w=2u l=12.12u b=0
XR3 t2 t3 VSS rppd w=2u l=12.12u b=0
XR4 t3 t4 VSS rppd w=2u l=12.12u b=0
XR5 t4 t5 VSS rppd w=2u l=12.12u b=0
XR6 t5 t6 VSS rppd w=2u l=12.12u b=0
XR7 t6 t7 VSS rppd w=2u l=12.12u b=0
XR8 t7 vlo VSS rppd w=2u l=12.12u b=0
XR9 vlo vsense VSS rppd w=2u l=12.12u b=0
XR10 vsense vhi VSS rppd w=2u l=12.12u b=0
XR11 vhi t11 VSS rppd w=2u l=12.12u b=0
XR12 t11 VDD VSS rppd w=2u l=12.12u b=0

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

.ends
