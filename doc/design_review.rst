Design review
=============

The plan was reviewed before design by reviewers who had only the
specification, the plan and the locked limits, and later by a second reading
of the plan. Each finding below was worked through with a concrete case, and
the plan carries its fix. No limit was eased. The last column gives the test
or run that covers the finding and its result so far. Figures name the run
that made them: ``signoff sim signoff/esswin.toml BENCH --corner C`` on the
schematic, or the CI run of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, result
   * - DR-1
     - high
     - A decision draws 1.5 to 2.5 fC from each comparator input. On a
       floating 20 fF bitline that moves the trip point by 40 to 90 mV, and a
       stiffly driven bench hides it.
     - Each comparator samples REF onto its own capacitor, matched to the
       bitline, and isolates it when the precharge lets go. Taps at 10/12,
       9/12 and 8/12 of VDD.
     - Sense bench finds the trip point on the floating bitline, forced
       through a switch that opens after the precharge lets go, and prints
       ``offset_mv`` and ``kick_mv``. See the datasheet for the figures.
   * - DR-2
     - high
     - Write bitlines swinging by VDD couple into a floating read-1 bitline.
     - VSS shields beside each read bitline, 0.5 fF of coupling a side in the
       wire loads, and a 60 mV read-1 budget for droop, coupling and kick.
     - The access bench reads row 15 (1) between two neighbours reading 0 and
       writes opposite data to row 3 in the same cycle. The read bench writes
       and reads in the same cycle through the swap pass.
   * - DR-3
     - high
     - Latches that close after the address changes capture the next row.
     - 0.3 ns setup and hold, and an input delay pair in front of every latch.
     - Read, access and sense benches change every input 0.3 ns after each
       edge, at every corner of the read bench.
   * - DR-4
     - medium
     - New data reaches the write driver, or the idle pull-ups restore both
       write bitlines, while the old write wordline is still high.
     - Latches reopen and idle pull-ups engage only after a replica of the
       wordline driver shows the wordline low.
     - Read bench writes inverse data to consecutive rows; hold bench prints
       ``write_port_margin_mv``, held above 0 mV by the row
       ``write_port_margin``.
   * - DR-5
     - medium
     - Hysteresis scales with overdrive, which differs two to one between VHI
       and VLO.
     - Hysteresis is sized at both references.
     - Hysteresis bench prints ``hysteresis_mv`` at VHI and at VLO, both held
       by the row ``hysteresis`` at every corner.
   * - DR-6
     - medium
     - With a fixed strobe, access is the strobe delay plus decision and
       output, and a model on bitline slew is 26 to 33% short.
     - Model access is t_strobe + t_cmp + t_q.
     - Model bench not built yet; listed in ``signoff/pending``.
   * - DR-7
     - medium
     - The planned runs overrun a 30-minute CI.
     - Short read bench, window in two short phases, settle in its own bench.
     - CPU time of every bench is kept in the datasheet.
   * - DR-8
     - medium
     - The ladder's tap impedance and the mux at VLO make REF settle slowly,
       and no run checks the sequencer's wait.
     - Ladder of 80 uA or less and 5 kOhm or less, transmission-gate mux,
       wait from the slowest corner with 50% margin.
     - Settle bench at every corner, held by the row ``settle_time``.
   * - DR-9
     - low
     - PVAL falling before PRESET forces the latch to the old value.
     - PVAL stable from one cycle before PRESET rises to one after it falls.
     - Window bench drives PVAL so. The sequencer bench is not built yet.
   * - R2-1
     - high
     - A decoder that ignores A3 aliases rows r and r + 8, and a bench that
       reads each row right after writing it still reads all 512 bits.
     - The read bench writes the checkerboard to all rows, then writes the
       inverse to row r while reading row r + 1's old word, then reads all
       rows (49 cycles).
     - Read bench, and a unit test of its schedule that an aliased row is
       read after its alias was rewritten.
   * - R2-2
     - high
     - Inputs that change right after the edge always leave the decoder 1.9 ns
       of setup, so a late address that loses the race to the phase is never
       seen.
     - Inputs hold their value only from 0.3 ns before to 0.3 ns after each
       edge, with the inverted address, enables and data outside.
     - Read, access and sense benches.
   * - R2-3
     - medium
     - A sequencer flop can drop RE sooner than the macro's 0.3 ns hold at the
       fast corner, and nothing constrains its flow to the macro's interface.
     - The sequencer's flow constrains re with 0.3 ns setup and hold and q
       arriving 4.0 ns after the edge of the 5 ns clock.
     - Not built yet; the rule stands in the sequencer's pending row.
