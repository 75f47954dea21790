* a small extracted-style netlist for the wiring measure's tests, written by hand
.subckt other A B VDD VSS
Cw0 A B 9e-15
.ends
.subckt cell IN OUT n1 VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 IN OUT 1.0e-15
Cw1 IN VSS 2.0e-15
Cw2 OUT n1 0.5e-15
Cw3 n1 VDD 3.0e-15
.ends
