* testbench drivers, not part of the macro

.subckt tb_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends

* pulse sources reach the macro through this pair, so edges and output
* impedance are those of a real gate
.subckt tb_drive in out vdd vss
x1 in mid vdd vss tb_inv
x2 mid out vdd vss tb_inv
.ends
