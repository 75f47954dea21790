.subckt esswin_bitcell WWL WBL WBLB RWL RBL VDD VSS
* pull-ups minimum, so the access device wins a write at ss_cold
XPUL q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPUR qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* pull-downs 1.7x the access device, so the cell survives a high write
* wordline with both write bitlines high
XPDL q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPDR qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* write access 2x the pull-up
XAXL WBL WWL q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAXR WBLB WWL qb VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* read stack about 55 uA at ss_cold, twice the bitline's need, and under
* 1 nA off at fs_hot
XRD rs qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRA RBL RWL rs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
