Design review
=============

The plan was reviewed before design by reviewers who had only the
specification, the plan and the locked limits, and later by a second reading
of the plan. The first cut was then reviewed on its own tree, with its
netlists read, its CI run once and its read path, comparator and energy
measured again (findings FR-1 to FR-10), and the drawn column of the second cut and its changed plan were reviewed likewise (FR-11 to FR-16, CR-1 to CR-5); CR-6 is on the datasheet's test-mode conditions, from simulations outside the project's benches, and the datasheet carries its fix. Each finding below was worked through with a concrete case, and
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
     - Latches reopen and idle pull-ups engage only after the read and write
       replicas of a decoder row show their wordlines low.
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
     - CPU time of every bench is kept in the datasheet. Result: the CI run
       of 112b29d took 45 minutes on 8 cores (319 CPU-minutes), over the 30;
       the 40 sense samples, the five read runs and the 45 window runs take
       most of it. Open.
   * - DR-8
     - medium
     - The ladder's tap impedance and the mux at VLO make REF settle slowly,
       and no run checks the sequencer's wait.
     - Ladder of 80 uA or less and 5 kOhm or less, transmission-gate mux,
       wait from the slowest corner with 50% margin.
     - Settle bench at every corner, held by the row ``settle_time``. Result:
       31.9 to 35.1 ns (ss_cold) against the 40 ns limit and the sequencer's
       60 ns wait, 52 to 76 uA (CI run of 8878249). Latest (CI run of a7bd20a, whose figures equal those of 112b29d): 30.6 to 38.1 ns (ss_cold) and 118 to 171 uA in test mode.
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
   * - FR-1
     - high
     - Read energy 4.47 pJ at tt against 4 pJ: comparators 1.66 pJ, control
       1.42 pJ, read decoder 0.52 pJ, ladder 0.375 pJ, precharge 0.32 pJ.
     - Energy over read-only cycles whose inputs change once a cycle. The
       write-idle enable stays high through reads. Comparator latch and Q
       driver resized.
     - Read bench ``energy_pj`` at tt; split by block from a run with each
       block on its own supply, in the datasheet. Result: 6.13 pJ at tt on the drawn columns in the CI run of 8878249, unmet and pending after three recorded attempts (two comparator drawings, 254 to 200 fF of wiring, and the control cut from 2.30 to 2.13 pJ); about 3.7 pJ on schematics without wiring. The read bench now feeds each block from its own supply: columns 3.65 pJ, control 1.68 pJ, ladder 0.37 pJ, read decoder 0.36 pJ, write drivers 0.07 pJ, write decoder 0.01 pJ (same run), in the datasheet. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): 4.72 pJ at tt on the compact drawn columns, unmet; see FR-11.
   * - FR-2
     - high
     - The sense bench did not deliver its levels, and 20 of 40 samples gave
       no figure.
     - Bench rebuilt: supply ramp, cells written through the write port,
       levels held through a thick-oxide switch from the end of the previous
       read until 0.15 ns before STROBE, read 0.1 ns before STROBE, a coarse
       sweep of 16 mV steps and a fine one of 2 mV steps that starts 40 mV
       below the trip estimate.
     - Sense bench, ``level_error_mv`` printed. Result: every one of the 40 samples at ss_cold gives a figure in the CI run of 8878249, mean - 3 sigma 218.1 mV; fine levels within 0.9 mV of target (coarse sweep 2.9 to 5.7 mV). Two samples had given none in the run of d66e0b9, because the coarse sweep stopped 21 mV above the sampled reference while their trip points lay 38 and 41 mV above it; the coarse sweep now runs from 100 mV below VSENSE to 76 mV above it. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): every one of 40 samples at ss_cold gives a figure, mean - 3 sigma 208.0 mV with the true PCHB and STROBE loads; fine levels within -0.6 to +1.6 mV of target (coarse sweep 3.9 to 7.6 mV).
   * - FR-3
     - high
     - Offset sigma 8.85 mV at ss_cold, and the 50 mV window levels only 3.4
       sigma from the upper threshold at ff_hot.
     - Larger input pair and latch devices sized for matching.
     - Hysteresis and window benches at five corners, window over 40 samples
       at ss_cold. Result: offset sigma 4.70 mV at ss_cold over 40 seeds, from a run of the comparator alone outside the benches, before the latch nmos grew to 3.6/0.3 um, because at VHI in test mode their mismatch counts nearly fully at the input. window_mismatch gives 64 in all 40 samples at ss_cold (CI run of 8878249), and 64 in all 40 at ff_hot outside the specification's rows (signoff sim on the benches of bffcf84). On the drawn column in the sense bench the trip point spreads with 15.7 mV sigma over 40 samples at ss_cold (same CI run), which holds the keeper lifting the floating bitline during a decision of over a nanosecond; this is not the 6 mV aimed at, and the window bench, whose bitlines carry no keeper, does not see it. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): window_mismatch 64 in all 40 samples at ss_cold on the extracted comparator, worst margins 20.6 to 26.1 mV; the sense bench's trip point spreads with 12.7 mV sigma over the same 40 samples.
   * - FR-4
     - medium
     - The held decision moved the sense trip point by 2 to 6 mV.
     - x1 and x2 see a load that does not follow the held state.
     - Hysteresis bench prints the trip point after each preset with TM low.
       Result: 0.45 mV at worst (ss_cold), 0.13 mV or less at the other four corners (CI run of 8878249). Latest (CI run of a7bd20a, whose figures equal those of 112b29d): on the extracted comparator 1.10 mV at ss_cold, 0.51 at ff_hot, 0.39 at fs_hot and 0.03 mV or less at tt and sf_cold.
   * - FR-5
     - medium
     - The sampled reference followed RBL down by 16 to 26 mV before STROBE
       in a read of 0.
     - The tail node is held at VDD before STROBE.
     - Sense bench prints ``sample_one_mv`` and ``sample_zero_mv`` (sampled
       reference less REF 0.1 ns before STROBE). Result: within 0.9 mV on the schematic comparator at five corners (hysteresis bench, CI run of 8878249). On the drawn column at ss_cold the sampled reference sits 1.1 to 3.3 mV below REF before STROBE over 40 samples (sense bench, same run), once over the 3 mV aim. Open. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): in the sense bench at ss_cold over 40 samples the sampled reference sits 0.05 to 1.2 mV above REF in the read of 0 and 6.4 to 7.0 mV above it in the read of 1, over the 3 mV aim; the hysteresis bench gives -1.9 to -0.7 and 5.4 to 6.2 mV at five corners. Open.
   * - FR-6
     - medium
     - x1 and x2 stalled near VDD/2 for 1.0 to 1.6 ns at ss_cold.
     - More regeneration gain and less load on x1 and x2.
     - Hysteresis bench prints the decision time at 2 mV. Result: 0.73 ns at ss_cold, 0.40 to 0.61 ns elsewhere, on the schematic (CI run of 8878249), over the 0.6 ns aim since the latch nmos grew for matching; STROBE to Q on the drawn column is 1.62 ns at ss_cold (column.toml in the same run). At ss_cold the strobe pulls both inputs down by about 230 mV: the tail node, held at VDD before STROBE for FR-5, falls through the input pair's gate capacitance, which leaves the pair little overdrive. A tail held nearer its working level is the next change to try. Open. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): decision at 2 mV 0.47 to 0.92 ns (ss_cold) on the extracted comparator, and STROBE to Q on the drawn column 0.94 ns at ss_cold after the set and rst inverters and the latch's pull-downs were resized (FR-13). Open.
   * - FR-7
     - medium
     - The hysteresis sweep started too near the trip point, before REF had
       settled, and gave no figure at ss_cold.
     - Sweeps start 40 mV away, after REF has settled.
     - Hysteresis row at five corners. Result: 19.9 to 26.3 mV at five corners, every sweep starting 34 to 39 mV from its trip point (CI run of 8878249). The run of d66e0b9 gave no figure at ff_hot: its bitline carried 22.3 fF against 24.4 fF of schematic sampled reference once the trim gate had grown, which put every trip point 9 to 17 mV high; the bench's bitline now matches it. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): 17.9 to 21.9 mV at five corners on the extracted comparator, every sweep starting 31 to 35 mV from its trip point.
   * - FR-8
     - medium
     - A window bench whose switch lets go before STROBE sees the keeper's
       ramp, not the forced level.
     - Each level printed beside its two bits, within 2 mV of its target.
     - Window bench at five corners and 40 samples at ss_cold. Result: 64 of 64 at five corners, worst margins 26.9 to 28.5 mV, every level within 1.6 mV of its target, and 64 in all 40 samples at ss_cold, worst margins 22.7 to 26.7 mV (CI run of 8878249). The bench clock comes from ideal sources, because its inverters stopped in the supply ramp, and its bitline loads match the schematic sampled reference. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): on the extracted comparator, 64 of 64 at five corners with worst margins 24.3 to 27.4 mV and every level within 2.2 mV of its target, and 64 in all 40 samples at ss_cold.
   * - FR-9
     - low
     - The common-mode kick is 200 to 280 mV; its differential part is 4 to
       5 mV near the trip point.
     - None needed.
     - Sense bench prints ``kick_mv`` near the trip point. Result: -0.5 to +5.2 mV in the hysteresis bench (schematic comparator, CI run of 8878249); -33 to +22 mV in the sense bench on the drawn column, which holds the keeper lifting the floating bitline. Latest (CI run of a7bd20a, whose figures equal those of 112b29d): 0.5 to 4.8 mV in the hysteresis bench on the extracted comparator; -35.5 to +19.8 mV in the sense bench over 40 samples at ss_cold.
   * - FR-10
     - low
     - STROBE comes 0.3 to 0.4 ns after the read-0 bitline has its swing.
     - None now; a replica-bitline strobe is later work.
     - Access bench at five corners. Result: 1.37 to 3.16 ns over five corners on the drawn column, with the other columns' loads on the control's nets (CI run of 8878249). Latest (CI run of a7bd20a, whose figures equal those of 112b29d): 1.04 to 2.35 ns (ss_cold), with the compact columns' 12.4 and 13.2 fF a column on PCHB and STROBE.
   * - FR-11
     - high
     - Read energy 6.13 pJ at tt on the row-and-track drawing, 2.27 pJ of it
       wiring.
     - Compact column drawn by hand; high-resistance sense string with the
       test string switched at both ends; tail and reset resized.
     - Read bench at tt on the compact drawn column: 4.72 pJ (columns 2.73,
       control 1.48, read decoder 0.33, ladder 0.10; CI run of 112b29d).
       Three attempts on the compact column recorded (4.68, 4.67 and
       4.54 pJ; the last two not kept, doc/failures.rst). Open, in
       signoff/pending.
   * - FR-12
     - high
     - The hysteresis and window benches simulated the schematic comparator;
       the steering charged its hold gates from REF.
     - Every drawn leaf has its layout key; the hold gates swing to REFS.
     - Hysteresis on the extracted comparator: 17.9 to 21.9 mV at five
       corners; window 64 of 64 at every corner and in each of 40 samples at
       ss_cold; REF -0.12 to +1.87 mV from its tap at the window reads (CI
       run of 112b29d), after the test string's ends were trimmed and pch
       moved off REF (doc/failures.rst). Met.
   * - FR-13
     - medium
     - STROBE to Q 1.62 ns at ss_cold on the drawn column.
     - Short latch wiring in the compact comparator.
     - Set and rst inverters with a pmos twice the nmos, and the decision
       latch's pull-downs at 0.6 um. column_strobe_to_q: 0.39 to 0.94 ns,
       worst at ss_cold (CI run of 112b29d), over the 0.8 ns aim (open, in
       signoff/pending); the window bench's reads at VLO at ss_cold now reach
       Q before it reads them (64 of 64).
   * - FR-14
     - high
     - The layout script was a row placer and track router.
     - Bitcell, precharge and comparator drawn by hand with explicit
       coordinates, abutted at a 6.0 um pitch.
     - signoff/column.toml: DRC, LVS and extraction pass; bitcell 22.2 um2
       (18.8 um2 at its pitch), precharge 13.9 um2, comparator 185 um2 with
       79 fF of wiring, column 508 um2, RBL outside the comparator 20.9 fF.
   * - FR-15
     - medium
     - REF coupled to switching nets inside the comparator.
     - REF runs at the cell's top beside the sampling switch.
     - REF couples 0.34 fF to PCHB and 0.28 fF to pch (opposite edges) and
       0.22 fF to the sampled reference on the extraction. The REF-under-data
       bench reads words flipping between all 0 and all 1: REF 0.32 to
       1.84 mV above the sense tap at every strobe, ss_cold and ff_hot (own
       row within 3 mV, CI run of 112b29d). Met; the 0.2 fF aim is not.
   * - FR-16
     - low
     - The read-1 bitline drops about 280 mV when STROBE rises.
     - None needed; kick_mv stays printed.
     - Hysteresis bench prints kick_mv: 0.5 to 4.8 mV at five corners (CI
       run of 112b29d).
   * - CR-1
     - high
     - A test string cut only at its top drags every tap toward VSS.
     - Test and steering strings switched by TM at both ends.
     - Settle 30.6 to 38.1 ns at five corners; read and sense rows met
       (CI run of 112b29d).
   * - CR-2
     - high
     - At 4 fF a switching net, comparator wiring costs about 0.9 pJ.
     - 1.5 fF or less on each net that switches every read.
     - signoff/column.toml prints each net's wiring from the extraction,
       with stretch rows for both aims: 0.9 to 7.3 fF on those nets (d1, d2
       and common 6.1 to 7.3 fF), 6.0 fF the most on the others (CI run of
       112b29d). Open, in signoff/pending.
   * - CR-3
     - high
     - On a compact bitline each fF of mismatch weighs more in the kick.
     - Sampling capacitor of junction and gate matched on the extraction.
     - sample_match within -0.7 to -3.2% at three corners; kick row met,
       0.5 to 4.8 mV at five corners (CI run of 112b29d).
   * - CR-4
     - high
     - Hold gates swung to VDD cannot keep hysteresis in 15 to 50 mV.
     - The hold gates swing to REFS.
     - Hysteresis 17.9 to 21.9 mV at five corners on the extracted
       comparator (CI run of 112b29d).
   * - CR-5
     - medium
     - The sense string's 20 ns time constant needs a wait after power-up and
       after TM falls.
     - Settle bench prints both waits; every bench reads after them.
     - 159 to 233 ns after power-up, 42 to 59 ns and 57 to 61 ns after TM
       falls from VHI and VLO over five corners (CI run of 112b29d); every
       bench's first sense-mode read is at 260 ns.
   * - CR-6
     - medium
     - Datasheet allowed a window read a cycle after the preset, or on a
       floating bitline with its keeper.
     - Datasheet states the 30 ns wait and held level.
     - Seen outside the project's benches; no bench runs either case.
