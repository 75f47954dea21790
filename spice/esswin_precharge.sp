.subckt esswin_precharge RBL PCHB VDD VSS

* precharge
XMP_PRE RBL PCHB VDD VDD sg13_lv_pmos w=1u l=0.13u
* restores a full 0.9 V swing on about 25 fF well inside the 2.5 ns low phase

* half-latch keeper
XMP_SENSE keep_b RBL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN_SENSE keep_b RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMP_KEEP RBL keep_b VDD VDD sg13_lv_pmos w=0.15u l=0.6u
* long keeper: a few uA, enough for the leakage of 15 unselected cells at fs_hot
* and well under the 25 uA read current of a weak cell at ss_cold

.ends
