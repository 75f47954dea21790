Esswin datasheet
================

Esswin is a 16-word by 16-bit register file with one read and one write port,
built from 8T bitcells on IHP SG13G2 with 1.2 V sg13_lv devices. Reads and
writes start at the rising edge of CLK. Each read bitline is sensed by a
clocked StrongARM comparator against a sampled reference, and in test mode the
same comparator checks the bitline against two window references with
hysteresis, so a tester reads every column's bitline margin as two bits.

Every figure here is from ngspice on the kit's devices. The read column (16
bitcells, the precharge and the comparator) is drawn, and every bench
simulates each drawn block it uses from its netlist as extracted by Magic with
wiring capacitance; the control, decoders, write drivers and ladder are
simulated from their schematics, with estimated wire loads on the control
nets. The run that made each figure is named beside it; "the CI run" is one
run of ``.ci/run`` on a clean clone of commit 112b29d, whose circuits and
benches this text describes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - clock; reads and writes start at its rising edge
   * - RE, RA[3:0]
     - in
     - read enable and address, setup 0.3 ns and hold 0.3 ns
   * - WE, WA[3:0], D[15:0]
     - in
     - write enable, address and data, setup 0.3 ns and hold 0.3 ns
   * - Q[15:0]
     - out
     - read data, held until the next read's strobe
   * - TM
     - in
     - test mode: hysteresis on, REF from VHI or VLO
   * - REFSEL
     - in
     - window reference in test mode (1 for VHI, 0 for VLO)
   * - PRESET, PVAL
     - in
     - while PRESET is high every decision latch and Q is forced to PVAL;
       PVAL is stable from one cycle before PRESET rises to one cycle after
       it falls. A test-mode read comes at least 30 ns after PRESET falls:
       the preset flips the hold gates of all 16 comparators at once, and
       they draw their charge from REFS, so a read in the next cycle fails
       the hysteresis row at VLO at ss_cold
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operation
---------

The input latches are open while CLK is low and close at its rising edge.
Every input passes an inverter pair before its latch, so a change 0.3 ns after
the edge arrives after the latch has closed at ss_cold. Two replicas, each a
quarter-size copy of a decoder row with a quarter of its wordline's load, stand
for the read and the write wordline. The latches reopen, and the idle pull-ups
of the write bitlines engage, only once both replicas show their wordlines low,
and the write replica switches only in cycles with a write.

A read turns the precharge off, isolates each comparator's sampled reference
and raises the read wordline. The precharge enable comes one gate after the
read phase and stays off until the read replica falls, so it leads the
wordline at every corner. A stored 0 pulls the bitline down through the
cell's read stack, and a stored 1 leaves it high. STROBE rises a fixed delay
after the read replica rises, through two loaded stages, and the
comparator's x1 and x2 each drive one inverter, whose outputs set a NOR latch
that holds the decision and drives Q. The inverters' pmos is twice their nmos,
so they switch early on the falling x node, which falls slowly at VLO and
ss_cold. The sense
reference is 9/12 of VDD, so the read-1 side has VDD/4 of room.

Each comparator samples REF onto its own capacitor while the precharge is on
and isolates it when the read starts, so the decision's kick is common to the
bitline and the sampled reference. The capacitor (a junction device and a
trim gate) is set 0.5 fF under the 21 fF that the drawn column puts on RBL
outside the comparator, because the drawn RBL couples more to the latch's
internal nodes than the sampled reference does; the column capacitance bench
finds it within -0.7 to -3.2% of the bitline at tt, ss_cold and ff_hot (CI run). A
PMOS holds the latch's tail node at VDD before STROBE, so the falling bitline
does not drag the sampled reference.

In test mode the reference is VHI (10/12 of VDD) or VLO (8/12 of VDD), and a
second pair enabled by TM adds current on the side of the held decision. Its
gates swing to REFS, a copy of the selected tap from its own string in the
ladder, so the hysteresis follows the input pair's overdrive and draws no
charge from REF.
The upper reference is checked from a preset 0 and the lower from a preset 1.
An in-band column reads 01, a column above the band 11 and below it 00.

Results
-------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ff_hot (ff, 1.32 V, 105 C, bcs passives), sf_cold (1.08 V, -40 C) and fs_hot
(1.08 V, 105 C). All figures in this section are from the CI run unless a line
says otherwise.

Read bench: the whole macro with its 16 drawn columns, from a supply ramp, 49
cycles. The checkerboard is written to every row, the inverse is written to
row r while row r + 1 is read, and every row is read again. In those cycles
every input holds its value only from 0.3 ns before to 0.3 ns after each edge.
Energy is taken over the last 15 read-only cycles, in which every input changes
at most once, 0.3 ns after the edge, and every Q bit toggles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits read correctly (limit 512)
     - Access in the read bench (ns)
     - Energy per read (pJ, limit 4 at tt)
   * - tt
     - 512
     - 1.46
     - 4.72
   * - ss_cold
     - 512
     - 2.31
     - 3.68
   * - ff_hot
     - 512
     - 1.05
     - 6.18
   * - sf_cold
     - 512
     - 1.78
     - 3.74
   * - fs_hot
     - 512
     - 1.85
     - 3.82

The read energy misses its limit on the compact drawn columns and stands in
``signoff/pending`` with three recorded attempts (the compact column itself,
4.68 pJ; PCHB and STROBE drivers halved, 4.67 pJ but 84 mV less sense margin
at ss_cold; write-side latches opened only before a write, 4.54 pJ but writes
failed at ss_cold; doc/failures.rst). The row-and-track drawing took 6.13 pJ
and the schematic macro takes 3.93 pJ. The read bench feeds every block from
its own supply (``esswin_blocks``, the macro's own netlist with the supply pins
apart), so the split below is from the same CI run at tt and adds up to the
drawn figure. The control's share holds the PCHB and STROBE wiring of the
drawn columns that it drives; the columns' share holds the comparators, cells
and precharge with their own wiring.

.. list-table::
   :header-rows: 1

   * - Block (drawn columns, tt)
     - Energy per read (pJ)
   * - 16 columns (comparators, cells, precharge)
     - 2.73
   * - control (clock, latches, phases, replicas, precharge enable, strobe)
     - 1.48
   * - ladder (string current)
     - 0.10
   * - read decoder
     - 0.33
   * - 16 write drivers
     - 0.07
   * - write decoder
     - 0.01
   * - macro
     - 4.72

Access bench: the drawn column between two drawn neighbours reading the
opposite data, the other 13 columns as wordline loads and as their extracted
loads on PCHB and STROBE (12.4 and 13.2 fF a column, the charge into one
extracted column's pins on a full swing at tt), the other write drivers' gates
on WPH, row 15 after row 0 and back, and a write of opposite data to row 3 in
the same cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, CLK to Q (ns, limit 4.0)
   * - tt
     - 1.43
   * - ss_cold
     - 2.35
   * - ff_hot
     - 1.04
   * - sf_cold
     - 1.80
   * - fs_hot
     - 1.86

Drawn column alone (``signoff run signoff/column.toml``, in the CI run): DRC
with no error in the kit's deck, LVS match and capacitance extraction for the
bitcell, the precharge, the comparator and the column; a read of 1 and of 0 on
the extracted column at tt, ss_cold and ff_hot, with STROBE to Q 0.39 to
0.94 ns (worst at ss_cold, own limit 2.75 ns, the 4.0 ns access less the
1.25 ns from CLK to STROBE; 0.8 ns is aimed at). The sampled reference matches
the extracted bitline outside the comparator within -0.7 to -3.2% over the
three corners. The column is 508 um2 (16 bitcells of 6.0 by 3.13 um, the
precharge and the comparator, all at a 6.0 um pitch) with 183 fF of wiring.
The comparator is 185 um2 with 79 fF of wiring: its logic rows at the bottom,
then the latch with its resets, the hold devices, the input pair
common-centroid with the RBL devices at its ends, and the sampling switch and
capacitor at the top, where REF and RBL enter. The configuration prints each
comparator net's wiring from the extraction: d1 6.9, d2 7.3, common 6.1, x1
3.9, x2 3.9, set 4.4, rst 3.8, STROBE 3.5, PCHB 6.4, pch 4.9, qb 0.9 and Q
1.1 fF on the nets that switch in every read (1.5 fF aimed at), and up to
6.0 fF (hold1) on the others (4 fF aimed at); both aims are missed and stand
in ``signoff/pending``.

Sense bench: the drawn column with the decoder, the control and the ladder,
from a supply ramp, with the cells written through the write port, and the
other 15 columns' loads on PCHB and STROBE (12.4 and 13.2 fF a column, and
30 fF of wire). Rows 0 (1) and 1 (0) are read, then row 0 is read twelve times
with its bitline held at a level from the end of the previous read until
0.15 ns before STROBE, first in 16 mV steps from 100 mV below VSENSE to 76 mV
above it, then in 2 mV steps across the trip point, so that the comparator
decides on a floating bitline with its own kick. The fine sweep's source is
lowered by the release error that the coarse sweep measured near the trip
point. Levels are read 0.1 ns before STROBE, and each read is judged against
the trip point of its own sample. Over 40 samples at ss_cold the margin (the
worse of the two sides, always the read-1 side) is 245.8 mV mean with
12.6 mV sigma, so mean - 3 sigma is 208.0 mV against a limit of 60 mV, and
every sample gave a figure. The trip point depends on STROBE's edge: with the
first drawing's lighter loads the bench gave 242.0 mV (doc/failures.rst).

Hold and write benches: butterfly of the extracted bitcell with its storage
nodes forced from the bench, and the highest WBL level that flips the cell.

.. list-table::
   :header-rows: 1

   * - Corner, at 1.08 V and 105 C
     - Hold mean (mV)
     - Hold sigma (mV)
     - Hold mean - 4 sigma (mV, limit 150)
   * - tt
     - 406.7
     - 5.8
     - 383.4
   * - ss_cold
     - 430.1
     - 5.8
     - 407.1
   * - ff_hot
     - 382.8
     - 6.0
     - 358.8
   * - sf_cold
     - 415.8
     - 5.5
     - 394.0
   * - fs_hot
     - 389.2
     - 6.2
     - 364.3

The goal that binds the hold margin, mean - 4 sigma at the worst corner, is
357.9 mV as signoff computes it (ff_hot).
The write margin at ss_cold is 281.8 mV mean and 15.3 mV sigma, 220.7 mV at
mean - 4 sigma against a limit of 100 mV. The write-port margin, with the write
wordline and both write bitlines high, is 178.3 mV or more at the five corners
(worst at fs_hot, own limit above 0), and 156 mV or more over the 40 samples
at 1.08 V and 105 C at each corner.

Hysteresis bench: the extracted comparator on a bitline of 16 read ports, the
precharge and keeper and wire, 21.0 fF in all like the drawn column's bitline
outside the comparator, with the ladder and the control. Every sweep starts 29
to 36 mV from its trip point after REF has settled. The residual kick is the
change of the bitline less the sampled reference from STROBE to the decision,
at the read nearest each trip point (own limit 5 mV). The decision at 2 mV is
the time from STROBE until x1 and x2 are VDD/2 apart, 2 mV from the trip
point; at ss_cold it is over the 0.6 ns aimed at (design review, FR-6).
The table is for this one comparator on the ladder, whose REFS carries a
sixteenth of the macro's hold gates; sixteen comparators preset together give
less hysteresis at VLO at the cold corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis at VHI / VLO (mV, limit 15 to 50)
     - Sense trip after preset 0 / 1 (mV)
     - Residual kick (mV)
     - Decision at 2 mV (ns)
   * - tt
     - 20.1 / 19.9
     - -1.31 / -1.30
     - 1.3 to 3.4
     - 0.54
   * - ss_cold
     - 19.8 / 21.9
     - 1.46 / 0.36
     - 1.9 to 4.1
     - 0.92
   * - ff_hot
     - 20.1 / 20.2
     - -3.24 / -2.73
     - 0.5 to 3.0
     - 0.47
   * - sf_cold
     - 18.1 / 19.3
     - 0.42 / 0.45
     - 1.2 to 4.2
     - 0.69
   * - fs_hot
     - 17.9 / 19.8
     - -2.94 / -3.33
     - 2.7 to 4.8
     - 0.73

Window bench: 16 extracted comparators on bitline loads matched to the drawn
column's bitline, the ladder and the control, four groups of four columns at
50 mV inside and outside VHI and VLO, each read 30 ns after its preset and
judged from Q 1.5 ns after STROBE. Every corner gives 64 correct results of 64,
with worst margins of 24.3 mV (ff_hot) to 27.4 mV (sf_cold) and every level
within 2.2 mV of its target, and so does every one of the 40 mismatch samples
at ss_cold. REF lies -0.12 to +1.87 mV from its tap at the window reads over
the five corners (worst at ff_hot) and -1.25 to +1.39 mV over the 40 samples
(own limit 3 mV). The window rows hold for a bitline held at its level
through the decision, as a cell's read current holds it against the
precharge's keeper while the wordline stays up; the bench's bitlines float on
their capacitors and carry no keeper. A bitline left floating with only the
keeper on it rises during the decision and fails the rows (a level 50 mV below
VLO reads in band). At VLO and ss_cold the input pair has little gate drive and
the decision is slowest: one extracted comparator deciding 55 mV below VLO
after a preset of 1 gives Q 1.29 ns after STROBE, inside the bench's 1.5 ns
(an ngspice run of the extracted comparator alone with ideal STROBE and
references, not one of the project's benches).

Settle bench: the ladder, the mux and the decoupling with 16 extracted
comparators sampling REF every cycle, REFSEL stepped down to VLO for 100 ns
and back to VHI for 60 ns in test mode. REF settles within 1 mV of a new tap
in 30.6 to 38.1 ns over the five corners, worst at ss_cold (own limit 40 ns;
the sequencer waits 60 ns). The ladder draws 118 to 171 uA in test mode. The
test and steering strings' end segments are shorter by the resistance of
their header and foot switches, so the taps sit on VDD/12 steps: at full
length VHI lay 3.1 mV low at ss_cold.

After power-up, REF reaches 1 mV of VSENSE in 159 to 233 ns (worst at
ss_cold); after TM falls from VHI it takes 42 to 59 ns and after TM falls from
VLO 57 to 61 ns. The first sense-mode read must wait that long, because the
sense string is high in resistance; every bench makes its first sense-mode
read 260 ns after power-up.

REF under data: the whole macro with row 0 written all 0 and row 1 all 1,
then read in turn eight times, so that every comparator's decision and every
Q bit flips in each read. REF lies 0.32 to 0.87 mV above the sense tap at the
strobes at ss_cold and 1.15 to 1.84 mV above it at ff_hot (own limit 3 mV, the
two corners at the ends of the ladder's resistance and the comparators'
speed).

The corner crossings outside CI are in the document Corner crossings, from
``make crossings`` on the tree of commit f198d97; every row met there.

Noise
-----

ngspice's devices are silent in transient, so no decision here carries noise.
No ``.noise`` estimate of the comparator's input noise has been run yet.

CPU time
--------

Times are the wall time of each run while 8 runs share the 8 cores, in the CI
run (from the times of each run's command file and log), which took 45 minutes in all (2677 s of wall time and 319 CPU-minutes;
the plan's limit is 40 and the aim 30). The spec check of
``signoff/esswin.toml`` alone took 2538 s for 313 minutes of runs; runs alone
on the machine are faster, so the runs contend for more than the cores.
A second run on a clean clone of commit a7bd20a, which changes only comments,
gave the same figures in 39 minutes (2362 s, 282 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Bench
     - Longest run (s)
     - All its runs (minutes)
     - Runs
   * - read
     - 873
     - 68.2
     - 5
   * - access
     - 142
     - 10.7
     - 5
   * - sense
     - 177
     - 106.9
     - 40
   * - hysteresis
     - 328
     - 26.1
     - 5
   * - window
     - 101
     - 65.8
     - 45
   * - settle
     - 248
     - 20.0
     - 5
   * - REF under data
     - 392
     - 12.9
     - 2
   * - hold
     - 1
     - 2.2
     - 205
   * - write
     - under 1
     - 0.3
     - 40
   * - column (column.toml)
     - 113
     - 5.1
     - 3

Not yet built
-------------

The real-number model and the vmin figure, the sequencer with its bench and
flow, and the planted faults in the hysteresis and in the logic are not built.
They stand in ``signoff/pending`` with their reasons, beside the read energy,
the comparator's wiring aims, the STROBE-to-Q aim, the CI time and the planted
write-port fault, which gives no value at ff_hot and fs_hot. The datasheet's
plots and the noise estimate are not made yet either.
