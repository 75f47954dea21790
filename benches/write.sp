write margin of one bitcell
.include $ROOT/benches/tb_cells.sp

VDD vdd 0 dc {vdd}
Vwblb wblb 0 dc {vdd}
Vrbl rbl 0 dc {vdd}
Vrwl rwlin 0 dc 0
Vwwl wwlin 0 dc {vdd}
xrwl rwlin rwl vdd 0 tb_drive
xwwl wwlin wwl vdd 0 tb_drive
xcell wwl wbl wblb rwl rbl vdd 0 esswin_bitcell

* the waveform reader wants a rising first column, so the write bitline is
* lowered from vdd through a rising series drop
Vdrop vdd wbl dc 0

* stored 1 on the write bitline side
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vdrop 0 $&supply 1m
wrdata write.txt v(wbl) v(xcell.q) v(xcell.qb)
.endc
.end
