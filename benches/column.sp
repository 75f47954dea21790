esswin column bench: a read of 1 and a read of 0 on the drawn column alone
.include $ROOT/benches/tb_cells.sp
.include $ROOT/spice/esswin_column.sp
.include $ROOT/spice/esswin_ladder.sp

VDD vdd 0 pwl(0 0 1n {vdd})

* row 15, farthest from the comparator, is written 0 and row 0 is written 1;
* the reads start at 300 ns, once REF has settled from the ramp. each read keeps
* the macro's timing at ss_cold: STROBE 0.7 ns after the wordline and high for
* 1.25 ns, until the clock's falling edge ends the read
VWWL0 wwl0_in 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
XWWL0 wwl0_in wwl0 vdd 0 tb_drive
VWWL15 wwl15_in 0 pwl(0 0 5n 0 5.1n {vdd} 7n {vdd} 7.1n 0)
XWWL15 wwl15_in wwl15 vdd 0 tb_drive
VWBL wbl_in 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 8n 0 8.1n {vdd})
XWBL wbl_in wbl vdd 0 tb_drive
VWBLB wblb_in 0 pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0 13n 0 13.1n {vdd})
XWBLB wblb_in wblb vdd 0 tb_drive

VRWL0 rwl0_in 0 pwl(0 0 300n 0 300.1n {vdd} 302n {vdd} 302.1n 0)
XRWL0 rwl0_in rwl0 vdd 0 tb_drive
VRWL15 rwl15_in 0 pwl(0 0 305n 0 305.1n {vdd} 307n {vdd} 307.1n 0)
XRWL15 rwl15_in rwl15 vdd 0 tb_drive
VPCHB pchb_in 0 pwl(0 0 300n 0 300.1n {vdd} 302n {vdd} 302.1n 0 305n 0 305.1n {vdd} 307n {vdd} 307.1n 0)
XPCHB pchb_in pchb vdd 0 tb_drive
VSTROBE strobe_in 0 pwl(0 0 300.7n 0 300.8n {vdd} 302n {vdd} 302.1n 0 305.7n 0 305.8n {vdd} 307n {vdd} 307.1n 0)
XSTROBE strobe_in strobe vdd 0 tb_drive

* the latch is preset to 0 at the start, so both reads move Q
VPRESET preset_in 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
XPRESET preset_in preset vdd 0 tb_drive
VLOW low 0 0
XTM low tm vdd 0 tb_drive
XPVAL low pval vdd 0 tb_drive
XREFSEL low refsel vdd 0 tb_drive
XIDLE low idle vdd 0 tb_drive

XLAD tm refsel ref refs vdd 0 esswin_ladder
XCOL rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ wwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle wwl15
+ wbl wblb rbl pchb strobe ref refs tm preset pval q vdd 0 esswin_column
CQ q 0 15f

.tran 10p 310n
.control
save v(rbl) v(ref) v(strobe) v(q) v(rwl0) v(rwl15)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.txt v(rbl) v(ref) v(strobe) v(q) v(rwl0) v(rwl15)
.endc
.end
