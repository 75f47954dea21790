.subckt esswin_decoder A0 A1 A2 A3 PH LATCH WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

XMP_LB latch_b LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_LB latch_b LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* address latch 0
* input pair delays the pin by about 0.1 ns at ss_cold, so a change at the
* 0.3 ns hold time lands after the latch has closed
XMP_H01 a0_in_b A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H01 a0_in_b A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_H02 a0_in a0_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H02 a0_in a0_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_T0A a0_in LATCH m0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_T0A a0_in latch_b m0 VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_I0A a0_c m0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_I0A a0_c m0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_I0B fb0 a0_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_I0B fb0 a0_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_T0B fb0 latch_b m0 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_T0B fb0 LATCH m0 VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_I0C a0_t a0_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_I0C a0_t a0_c VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* address latch 1
XMP_H11 a1_in_b A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H11 a1_in_b A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_H12 a1_in a1_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H12 a1_in a1_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_T1A a1_in LATCH m1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_T1A a1_in latch_b m1 VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_I1A a1_c m1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_I1A a1_c m1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_I1B fb1 a1_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_I1B fb1 a1_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_T1B fb1 latch_b m1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_T1B fb1 LATCH m1 VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_I1C a1_t a1_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_I1C a1_t a1_c VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* address latch 2
XMP_H21 a2_in_b A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H21 a2_in_b A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_H22 a2_in a2_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H22 a2_in a2_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_T2A a2_in LATCH m2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_T2A a2_in latch_b m2 VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_I2A a2_c m2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_I2A a2_c m2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_I2B fb2 a2_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_I2B fb2 a2_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_T2B fb2 latch_b m2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_T2B fb2 LATCH m2 VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_I2C a2_t a2_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_I2C a2_t a2_c VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* address latch 3
XMP_H31 a3_in_b A3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H31 a3_in_b A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_H32 a3_in a3_in_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMN_H32 a3_in a3_in_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMN_T3A a3_in LATCH m3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_T3A a3_in latch_b m3 VDD sg13_lv_pmos w=0.5u l=0.13u
XMP_I3A a3_c m3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_I3A a3_c m3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_I3B fb3 a3_c VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_I3B fb3 a3_c VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMN_T3B fb3 latch_b m3 VSS sg13_lv_nmos w=0.3u l=0.13u
XMP_T3B fb3 LATCH m3 VDD sg13_lv_pmos w=0.3u l=0.13u
XMP_I3C a3_t a3_c VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMN_I3C a3_t a3_c VSS VSS sg13_lv_nmos w=0.75u l=0.13u

* predecoders, active low
XMP_P00A p0_0 a0_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P00B p0_0 a1_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P00A p0_0 a0_c pn0_0 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P00B pn0_0 a1_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P01A p0_1 a0_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P01B p0_1 a1_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P01A p0_1 a0_t pn0_1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P01B pn0_1 a1_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P02A p0_2 a0_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P02B p0_2 a1_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P02A p0_2 a0_c pn0_2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P02B pn0_2 a1_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P03A p0_3 a0_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P03B p0_3 a1_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P03A p0_3 a0_t pn0_3 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P03B pn0_3 a1_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P10A p1_0 a2_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P10B p1_0 a3_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P10A p1_0 a2_c pn1_0 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P10B pn1_0 a3_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P11A p1_1 a2_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P11B p1_1 a3_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P11A p1_1 a2_t pn1_1 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P11B pn1_1 a3_c VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P12A p1_2 a2_c VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P12B p1_2 a3_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P12A p1_2 a2_c pn1_2 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P12B pn1_2 a3_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XMP_P13A p1_3 a2_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMP_P13B p1_3 a3_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XMN_P13A p1_3 a2_t pn1_3 VSS sg13_lv_nmos w=1.5u l=0.13u
XMN_P13B pn1_3 a3_t VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* phase inverter, drives the 16 row gates
XMP_PH ph_b PH VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMN_PH ph_b PH VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* row 0
XMP_R0A r0_n1 p0_0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R0B r0_n2 p1_0 r0_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R0C r0_sel ph_b r0_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R0A r0_sel p0_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R0B r0_sel p1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R0C r0_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D0A r0_drv r0_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D0A r0_drv r0_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D0B WL0 r0_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D0B WL0 r0_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 1
XMP_R1A r1_n1 p0_1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R1B r1_n2 p1_0 r1_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R1C r1_sel ph_b r1_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R1A r1_sel p0_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R1B r1_sel p1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R1C r1_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D1A r1_drv r1_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D1A r1_drv r1_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D1B WL1 r1_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D1B WL1 r1_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 2
XMP_R2A r2_n1 p0_2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R2B r2_n2 p1_0 r2_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R2C r2_sel ph_b r2_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R2A r2_sel p0_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R2B r2_sel p1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R2C r2_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D2A r2_drv r2_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D2A r2_drv r2_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D2B WL2 r2_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D2B WL2 r2_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 3
XMP_R3A r3_n1 p0_3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R3B r3_n2 p1_0 r3_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R3C r3_sel ph_b r3_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R3A r3_sel p0_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R3B r3_sel p1_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R3C r3_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D3A r3_drv r3_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D3A r3_drv r3_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D3B WL3 r3_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D3B WL3 r3_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 4
XMP_R4A r4_n1 p0_0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R4B r4_n2 p1_1 r4_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R4C r4_sel ph_b r4_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R4A r4_sel p0_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R4B r4_sel p1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R4C r4_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D4A r4_drv r4_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D4A r4_drv r4_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D4B WL4 r4_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D4B WL4 r4_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 5
XMP_R5A r5_n1 p0_1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R5B r5_n2 p1_1 r5_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R5C r5_sel ph_b r5_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R5A r5_sel p0_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R5B r5_sel p1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R5C r5_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D5A r5_drv r5_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D5A r5_drv r5_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D5B WL5 r5_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D5B WL5 r5_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 6
XMP_R6A r6_n1 p0_2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R6B r6_n2 p1_1 r6_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R6C r6_sel ph_b r6_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R6A r6_sel p0_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R6B r6_sel p1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R6C r6_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D6A r6_drv r6_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D6A r6_drv r6_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D6B WL6 r6_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D6B WL6 r6_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 7
XMP_R7A r7_n1 p0_3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R7B r7_n2 p1_1 r7_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R7C r7_sel ph_b r7_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R7A r7_sel p0_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R7B r7_sel p1_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R7C r7_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D7A r7_drv r7_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D7A r7_drv r7_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D7B WL7 r7_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D7B WL7 r7_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 8
XMP_R8A r8_n1 p0_0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R8B r8_n2 p1_2 r8_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R8C r8_sel ph_b r8_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R8A r8_sel p0_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R8B r8_sel p1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R8C r8_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D8A r8_drv r8_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D8A r8_drv r8_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D8B WL8 r8_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D8B WL8 r8_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 9
XMP_R9A r9_n1 p0_1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R9B r9_n2 p1_2 r9_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R9C r9_sel ph_b r9_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R9A r9_sel p0_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R9B r9_sel p1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R9C r9_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D9A r9_drv r9_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D9A r9_drv r9_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D9B WL9 r9_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D9B WL9 r9_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 10
XMP_R10A r10_n1 p0_2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R10B r10_n2 p1_2 r10_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R10C r10_sel ph_b r10_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R10A r10_sel p0_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R10B r10_sel p1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R10C r10_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D10A r10_drv r10_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D10A r10_drv r10_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D10B WL10 r10_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D10B WL10 r10_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 11
XMP_R11A r11_n1 p0_3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R11B r11_n2 p1_2 r11_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R11C r11_sel ph_b r11_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R11A r11_sel p0_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R11B r11_sel p1_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R11C r11_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D11A r11_drv r11_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D11A r11_drv r11_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D11B WL11 r11_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D11B WL11 r11_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 12
XMP_R12A r12_n1 p0_0 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R12B r12_n2 p1_3 r12_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R12C r12_sel ph_b r12_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R12A r12_sel p0_0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R12B r12_sel p1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R12C r12_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D12A r12_drv r12_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D12A r12_drv r12_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D12B WL12 r12_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D12B WL12 r12_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 13
XMP_R13A r13_n1 p0_1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R13B r13_n2 p1_3 r13_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R13C r13_sel ph_b r13_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R13A r13_sel p0_1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R13B r13_sel p1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R13C r13_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D13A r13_drv r13_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D13A r13_drv r13_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D13B WL13 r13_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D13B WL13 r13_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 14
XMP_R14A r14_n1 p0_2 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R14B r14_n2 p1_3 r14_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R14C r14_sel ph_b r14_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R14A r14_sel p0_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R14B r14_sel p1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R14C r14_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D14A r14_drv r14_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D14A r14_drv r14_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D14B WL14 r14_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D14B WL14 r14_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

* row 15
XMP_R15A r15_n1 p0_3 VDD VDD sg13_lv_pmos w=3u l=0.13u
XMP_R15B r15_n2 p1_3 r15_n1 VDD sg13_lv_pmos w=3u l=0.13u
XMP_R15C r15_sel ph_b r15_n2 VDD sg13_lv_pmos w=3u l=0.13u
XMN_R15A r15_sel p0_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R15B r15_sel p1_3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN_R15C r15_sel ph_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP_D15A r15_drv r15_sel VDD VDD sg13_lv_pmos w=2u l=0.13u
XMN_D15A r15_drv r15_sel VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_D15B WL15 r15_drv VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XMN_D15B WL15 r15_drv VSS VSS sg13_lv_nmos w=3u l=0.13u

.ends
