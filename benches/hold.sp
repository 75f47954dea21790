hold and write-port noise margins of one bitcell
.include $ROOT/benches/tb_cells.sp

VDD vdd 0 dc {vdd}
Vwbl wbl 0 dc {vdd}
Vwblb wblb 0 dc {vdd}
Vrbl rbl 0 dc {vdd}
Vrwl rwlin 0 dc 0
Vwwl wwlin 0 dc 0
xrwl rwlin rwl vdd 0 tb_drive
xwwl wwlin wwl vdd 0 tb_drive
xcell wwl wbl wblb rwl rbl vdd 0 esswin_bitcell

* each storage node is forced through a resistor that is switched between
* a short and an open, so both halves of the butterfly come from one cell
Vforceq fq 0 dc 0
Rforceq fq xcell.q 1e12
Vforceqb fqb 0 dc 0
Rforceqb fqb xcell.qb 1e12

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* hold, write wordline low
alter rforceq = 1e-3
dc vforceq 0 $&supply 2m
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 2m
let qb_of_q = dc1.v(xcell.qb)
let q_of_qb = v(xcell.q)
wrdata hold.txt qb_of_q q_of_qb

* write port, write wordline high with both write bitlines high
alter vwwl dc = $&supply
alter rforceqb = 1e12
alter rforceq = 1e-3
dc vforceq 0 $&supply 2m
alter rforceq = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $&supply 2m
let qb_of_q = dc3.v(xcell.qb)
let q_of_qb = v(xcell.q)
wrdata write_port.txt qb_of_q q_of_qb
.endc
.end
