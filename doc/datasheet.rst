Esswin datasheet
================

Esswin is a 16-word by 16-bit register file with one read and one write port,
built from 8T bitcells on IHP SG13G2 with 1.2 V sg13_lv devices. Reads and
writes start at the rising edge of CLK. Each read bitline is sensed by a
clocked StrongARM comparator against a sampled reference, and in test mode the
same comparator checks the bitline against two window references with
hysteresis, so a tester reads every column's bitline margin as two bits.

Every figure here is from ngspice on the kit's devices, on the schematic with
estimated wire loads. No block is drawn yet, so no figure is from an extracted
layout. The run that made each figure is named beside it.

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
the edge arrives after the latch has closed at ss_cold. The latches reopen,
and the idle pull-ups of the write bitlines engage, only once a replica of the
wordline driver shows the wordline low.

A read turns the precharge off, isolates each comparator's sampled reference
and raises the read wordline. A stored 0 pulls the bitline down through the
cell's read stack, and a stored 1 leaves it high. STROBE rises a fixed delay
after CLK from a chain that starts with a copy of the decoder row, and the
comparator's decision is held in a NAND latch that drives Q. The sense
reference is 9/12 of VDD, so the read-1 side has VDD/4 of room.

In test mode the reference is VHI (10/12 of VDD) or VLO (8/12 of VDD), and a
second input pair enabled by TM adds current on the side of the held decision.
The upper reference is checked from a preset 0 and the lower from a preset 1.
An in-band column reads 01, a column above the band 11 and below it 00.

Results
-------

The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives),
ff_hot (ff, 1.32 V, 105 C, bcs passives), sf_cold (1.08 V, -40 C) and fs_hot
(1.08 V, 105 C).

Read bench: the whole macro from a supply ramp, 49 cycles. The checkerboard is
written to every row, the inverse is written to row r while row r + 1 is read,
and every row is read again. Inputs hold their value only from 0.3 ns before
to 0.3 ns after each edge. Run: ``signoff sim signoff/esswin.toml read
--corner C``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bits read correctly (limit 512)
     - Access in the read bench (ns)
     - Energy per read (pJ, limit 4 at tt)
   * - tt
     - 512
     - 1.17
     - 3.88
   * - ss_cold
     - 512
     - 1.90
     - 3.03
   * - ff_hot
     - 512
     - 0.85
     - 5.13

These figures are from ``signoff sim`` runs made while the comparator and the
ladder were still changing. The CI run of ``signoff run`` on the present
blocks gave 512 bits at every corner, 1.74 ns worst access in the access bench
(ss_cold) and 4.47 pJ per read at tt, over the 4 pJ limit. The read energy
row stands unmet in ``signoff/pending``. The energy counts
the macro's whole supply over the final read-only cycles, with the read
address inverted outside its setup and hold window, so it includes the input
latches toggling twice a cycle and the ladder's 62 uA.

Access bench: the sensed column between two neighbours reading the opposite
data, the other 13 columns as wordline loads, row 15 after row 0 and back, and
a write of opposite data to row 3 in the same cycle. Run: ``signoff sim
signoff/esswin.toml access --corner C``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access, CLK to Q (ns, limit 4.0)
   * - tt
     - 1.16
   * - ss_cold
     - 1.87
   * - ff_hot
     - 0.85
   * - sf_cold
     - 1.48
   * - fs_hot
     - 1.51

In the CI run the sense row at ss_cold over 40 samples was measured in 20
samples only, with margins of 288 to 341 mV (mean 315 mV, sigma 11.8 mV). In
17 samples the probes' decisions were not in order of the bitline-to-reference
difference at the strobe, and in 3 the operating point failed, so the row
stands in ``signoff/pending``.

Sense bench: rows 0 (1) and 1 (0) are read, then row 0 is read eight times
with its bitline forced to stepped levels through a switch that opens after
the precharge lets go, coarse then fine, which finds the comparator's own trip
point on its floating bitline. Each read is judged against the reference it
sampled, moved by the comparator's offset. The cells' states are set by
``.ic`` and the run starts from an operating point. Run: ``signoff sim
signoff/esswin.toml sense --corner C --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin (mV)
     - Read-1 side (mV)
     - Read-0 side (mV)
     - Offset (mV)
   * - tt
     - 323
     - 323
     - 719
     - -20
   * - ss_cold
     - 305
     - 305
     - 578
     - -22

The offset without mismatch is the sampling capacitor's shortfall against the
bitline: an AC run at tt gave 22.9 fF on the bitline and 18.5 fF on the
sampled reference, so the common kick of the strobe pulls the reference
further down. ``kick_mv`` is taken 0.4 ns after the strobe, after the
decision, and is an upper bound of the differential kick.

Hold and write benches: butterfly of the whole cell with its storage nodes
forced from the bench, and the highest WBL level that flips the cell. Runs:
``signoff sim signoff/esswin.toml hold --corner C --samples 40`` and ``write
--corner ss_cold --samples 40``.

.. list-table::
   :header-rows: 1

   * - Corner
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

The hold rows are at 1.08 V and 105 C at every corner. The write margin at
ss_cold is 285.8 mV mean and 20.9 mV sigma, 202.2 mV at mean - 4 sigma against
a limit of 100 mV. The write-port margin, with the write wordline and both
write bitlines high, is 178 mV at fs_hot and more elsewhere (limit above 0).

Settle bench: ladder, mux and decoupling with 16 comparators sampling REF every
cycle, REFSEL stepped both ways in test mode. Run: ``signoff sim
signoff/esswin.toml settle --corner C --samples 0``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settle (ns, limit 40)
     - Ladder current (uA)
   * - tt
     - 7.8
     - 62.5
   * - ss_cold
     - 18.7
     - 51.5
   * - ff_hot
     - 14.7
     - 75.4
   * - sf_cold
     - 10.9
     - 56.7
   * - fs_hot
     - 8.5
     - 55.4

Noise
-----

ngspice's devices are silent in transient, so no decision here carries noise.
No ``.noise`` estimate of the comparator's input noise has been run yet.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time of one run
   * - read
     - 12.5 min at tt, 10 min at ss_cold (with ``uic``)
   * - access
     - 1.5 min at tt
   * - sense
     - 1 min a sample at tt and ss_cold
   * - hold, write
     - about 1 s a sample
   * - settle
     - 1.6 to 1.9 min a corner

Not yet built
-------------

The drawn column and its extraction, the real-number model and the vmin
figure, the sequencer with its bench and flow, the four planted faults and the
own script of two layout rules are not built. They stand in
``signoff/pending`` with their reasons.
