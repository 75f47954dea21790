Corner crossings
================

The locked corners pair slow devices with cold and low supply and fast devices
with hot and high supply. Each block's shortest bench was also run once at the
crossings that the specification's ranges allow and no locked corner names,
and with the passives at the corner opposite to the transistors. These runs are
outside CI and come from ``make crossings`` (``benches/crossings.py``), which
writes ``build/crossings/summary.txt``. The figures below are from its run of
2026-12-24 on the tree of the commit that brought this text (the settle bench
holding VLO 100 ns and VHI 60 ns, KLU in the settle and access benches), with
the drawn column extracted
in the access bench and the bitcell and comparator on their schematics. Every
run finished and every row met its limit there.

Process, supply and temperature
-------------------------------

Command: ``signoff sim signoff/esswin.toml hold write access settle window
--corner C --samples 0 --at vdd=V --at temp=T``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hold / write-port margin (mV)
     - Write margin (mV)
     - Access (ns, limit 4.0)
     - Settle (ns, limit 40)
     - Window results (of 64), worst margin (mV)
   * - ss devices, 1.08 V, 105 C
     - 436 / 223
     - 342
     - 3.14
     - 29.2
     - 64, 26.9
   * - ff devices, 1.32 V, -40 C
     - 508 / 259
     - 449
     - 1.26
     - 31.9
     - 64, 26.4
   * - fs devices, 1.32 V, 105 C
     - 461 / 199
     - 538
     - 1.71
     - 33.7
     - 64, 27.3

Passives against the transistors
--------------------------------

The deck that signoff wrote for the corner was run again with the rppd and MIM
libraries swapped, and measured by the bench's own post script.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settle (ns, limit 40)
     - Ladder current (uA)
     - Window results (of 64), worst margin (mV)
   * - ff devices, 1.32 V, 105 C, passives at their corner (bcs)
     - 31.9
     - 76.0
     - 64, 27.2
   * - ff devices, 1.32 V, 105 C, passives at wcs
     - 34.6
     - 62.4
     - 64, 27.1
   * - ss devices, 1.08 V, -40 C, passives at their corner (wcs)
     - 35.1
     - 51.9
     - 64, 27.1
   * - ss devices, 1.08 V, -40 C, passives at bcs
     - 34.7
     - 63.2
     - 64, 27.2

Not run here: the read, sense and hysteresis benches, and mismatch samples at
any crossing.
