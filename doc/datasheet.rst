Esswin datasheet
================

Esswin is a 16-word by 16-bit register file with one read and one write port,
built from 8T bitcells on IHP SG13G2 with 1.2 V sg13_lv devices. Reads and
writes start at the rising edge of CLK. Each read bitline is sensed by a
clocked StrongARM comparator against a sampled reference, and in test mode the
same comparator checks the bitline against two window references with
hysteresis, so a tester reads every column's bitline margin as two bits.

Every figure here is from ngspice on the kit's devices. The read column (16
bitcells, the precharge and the comparator) is drawn, and the read, access and
sense benches simulate its netlist as extracted by Magic with wiring
capacitance; the other blocks are simulated from their schematics, with
estimated wire loads on the control nets. The hysteresis, window, settle, hold
and write benches use the schematic comparator and bitcell. The run that made
each figure is named beside it; "the CI run" is one run of ``.ci/run`` on a
clean clone of commit 27e4ab1, whose circuits and benches this text describes.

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
       it falls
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
that holds the decision and drives Q. The sense
reference is 9/12 of VDD, so the read-1 side has VDD/4 of room.

Each comparator samples REF onto its own capacitor while the precharge is on
and isolates it when the read starts, so the decision's kick is common to the
bitline and the sampled reference. The capacitor (two junction devices and a
trim gate) matches the extracted bitline outside the comparator within 1% at
tt, ss_cold and ff_hot. A PMOS holds the latch's tail node at VDD before
STROBE, so the falling bitline does not drag the sampled reference.

In test mode the reference is VHI (10/12 of VDD) or VLO (8/12 of VDD), and a
second input pair enabled by TM adds current on the side of the held decision.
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
     - 1.89
     - 6.76
   * - ss_cold
     - 512
     - 3.08
     - 5.35
   * - ff_hot
     - 512
     - 1.34
     - 8.71
   * - sf_cold
     - 512
     - 2.34
     - 5.42
   * - fs_hot
     - 512
     - 2.43
     - 5.49

The read energy misses its limit on the drawn columns and stands in
``signoff/pending``. The drawn comparator carries 267 fF of wiring, 12 to 16 fF
on each net, which every read switches in all 16 columns. The split by block
below is from a run of the same bench at tt with each block on its own supply,
every block on its schematic and the column without wiring capacitance, so it
shows where the energy goes and not the drawn figure. That run gave 4.01 pJ in
all.

.. list-table::
   :header-rows: 1

   * - Block (schematic, tt)
     - Energy per read (pJ)
   * - 16 comparators
     - 1.63
   * - control (clock, latch enable, phases, precharge enable, replica, strobe)
     - 1.39
   * - ladder (string current)
     - 0.38
   * - read decoder
     - 0.29
   * - bitcells and precharge of 16 columns
     - 0.25
   * - write drivers and write decoder
     - 0.07

Access bench: the drawn column between two drawn neighbours reading the
opposite data, the other 13 columns as wordline loads, row 15 after row 0 and
back, and a write of opposite data to row 3 in the same cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, CLK to Q (ns, limit 4.0)
   * - tt
     - 1.76
   * - ss_cold
     - 2.89
   * - ff_hot
     - 1.25
   * - sf_cold
     - 2.20
   * - fs_hot
     - 2.28

Drawn column alone (``signoff run signoff/column.toml``): DRC with no error in
the kit's deck, LVS match and capacitance extraction for the bitcell, the
precharge, the comparator and the column; a read of 1 and of 0 on the
extracted column at tt, ss_cold and ff_hot, with STROBE to Q 0.66 to 1.64 ns
(worst at ss_cold, own limit 2.75 ns, the 4.0 ns access less the 1.25 ns from
CLK to STROBE). The extracted bitline outside the comparator is 31.5 fF and the
sampled reference 31.6 to 31.8 fF (+0.4 to +1.0%). The column is 11241 um2,
the bitcell 170.7 um2 and the comparator 4038 um2.

Sense bench: the drawn column with the decoder, the control and the ladder,
from a supply ramp, with the cells written through the write port. Rows 0 (1)
and 1 (0) are read, then row 0 is read twelve times with its bitline held at a
level from the end of the previous read until 0.15 ns before STROBE, first in
16 mV steps and then in 2 mV steps, so that the comparator decides on a
floating bitline with its own kick. Levels are read 0.1 ns before STROBE, and
each read is judged against the trip point of its own sample. Over 40 samples
at ss_cold the margin (the worse of the two sides) is 203 mV mean with 26.7 mV
sigma, so mean - 3 sigma is 123 mV against a limit of 60 mV. Every sample gave
a figure. The trip point lies -46 to +12 mV from the sampled reference, with
12.6 mV sigma, because the keeper lifts the floating bitline while the latch
decides. The bench's level error is 4 to 6 mV, from the keeper's current
through the level switch, and the sampled reference sits 27 to 32 mV below
REF before STROBE on the drawn column.

Hold and write benches: butterfly of the schematic bitcell with its storage
nodes forced from the bench, and the highest WBL level that flips the cell.

.. list-table::
   :header-rows: 1

   * - Corner, at 1.08 V and 105 C
     - Hold mean (mV)
     - Hold sigma (mV)
     - Hold mean - 4 sigma (mV, limit 150)
   * - tt
     - 406.5
     - 6.1
     - 382.1
   * - ss_cold
     - 429.7
     - 6.1
     - 405.4
   * - ff_hot
     - 382.9
     - 6.4
     - 357.3
   * - sf_cold
     - 415.9
     - 6.1
     - 391.7
   * - fs_hot
     - 388.8
     - 6.6
     - 362.5

The write margin at ss_cold is 285.8 mV mean and 20.9 mV sigma, 202.2 mV at
mean - 4 sigma against a limit of 100 mV. The write-port margin, with the write
wordline and both write bitlines high, is 178 to 266 mV over the five
corners, worst at fs_hot (own limit above 0).

Hysteresis bench: the schematic comparator on a bitline of 16 read ports, the
precharge and keeper and wire, with the ladder and the control. Every sweep
starts about 40 mV from its trip point after REF has settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis at VHI / VLO (mV, limit 15 to 50)
     - Sense trip after preset 0 / 1 (mV)
     - Decision at 2 mV (ns)
   * - tt
     - 24.1 / 26.0
     - -0.11 / -0.10
     - 0.35
   * - ss_cold
     - 24.0 / 25.4
     - -1.18 / -1.03
     - 0.64
   * - ff_hot
     - 26.0 / 26.2
     - 2.05 / 2.06
     - 0.27
   * - sf_cold
     - 24.1 / 25.6
     - -0.55 / -1.04
     - 0.48
   * - fs_hot
     - 24.1 / 24.7
     - 0.33 / 0.37
     - 0.45

Window bench: 16 schematic comparators on their bitline loads, the ladder and
the control, four groups of four columns at 50 mV inside and outside VHI and
VLO, each read 30 ns after its preset. Every corner gives 64 correct results of
64, with worst margins of 27.1 mV (ff_hot) to 29.1 mV (fs_hot) and every level
within 1.4 mV of its target. Over 40 samples at ss_cold, 38 give 64, sample
24 gives 63 (its column 0 reads 0 at VHI + 50 mV after a preset 0) and sample
6 stops with too small a time step in the clock driver at 2.5 ns. The row
window_mismatch stands in ``signoff/pending``. A run of one comparator alone
outside the benches gave an offset sigma of 4.70 mV at ss_cold over 40 seeds.

Settle bench: the ladder, the mux and the decoupling with 16 schematic
comparators sampling REF every cycle, REFSEL stepped both ways in test mode.
REF settles within 1 mV of a new tap in 28.5 to 29.6 ns over the five corners
(own limit 40 ns; the sequencer waits 60 ns).

The corner crossings outside CI are in the document Corner crossings; every
row met there.

Noise
-----

ngspice's devices are silent in transient, so no decision here carries noise.
No ``.noise`` estimate of the comparator's input noise has been run yet.

CPU time
--------

Times are per run, on 8 cores shared by all runs of the CI run, which took 34
minutes of wall time in all (the aim is 30).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time of one run
   * - read
     - 12 to 20 min a corner
   * - access
     - about 2 min a corner
   * - sense
     - about 2 min a sample
   * - hysteresis
     - about 5 min a corner
   * - window
     - about 1 to 1.5 min a corner or sample
   * - hold, write
     - a few seconds a sample
   * - settle
     - about 2 min a corner

Not yet built
-------------

The real-number model and the vmin figure, the sequencer with its bench and
flow, and the planted faults in the hysteresis and in the logic are not built.
They stand in ``signoff/pending`` with their reasons, beside the read energy
and the window under mismatch.
