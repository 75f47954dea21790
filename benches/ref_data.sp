esswin REF-under-data bench: REF at each strobe while whole words flip between all 0 and all 1
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/spice/esswin.sp
.include $ROOT/benches/ref_data_vectors.sp

.include $ROOT/benches/tb_macro.sp

* gear at 1e-3, as in the window bench, which judges REF to 3 mV the same way
.option method=gear reltol=1e-3
* KLU gives the same bits, access and energy as the default solver on the whole
* macro, in 22% less time
.option klu
* every supply starts at 0 V, so all-zero nodes are the true start; the
* operating point of the whole macro at ss_cold took longer than the run
.tran 100p {tstop} uic
.control
save v(clk) v(vdd_col) v(xmacro.ref) v(xmacro.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ref_data.txt v(clk) v(vdd_col) v(xmacro.ref) v(xmacro.strobe) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
