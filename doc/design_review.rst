Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by
arithmetic with a behavioural loop model, and then a second time from the
port table and the specification. Each row below is a failing case that the
review could show, with what was changed and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At +7.2 ns with dI = 15 I_DAC the mean SRO advance is 25.2 states, and
       the quantizer step, the input burst and the UP2 pulses push samples
       past 27 states (2 to 26 overflows in 128).
     - Blocks overflow_sro, overflow_pfd, function
     - dI = 8 I_DAC, K1 = 2 MHz, loop gain 0.75 at tt, SRO within 15% of
       62.5 MHz and 5% of the CCOs.
     - Rows overflow_sro, overflow_pfd and function at every corner (convert
       bench at -7.2 and +7.2 ns).
   * - With both quantizer ranks equal while EN is low, D = 0 puts all DAC
       cells on SUMN; at EN the first sample folds and the loop latches at
       ff_hot.
     - Blocks overflow and function rows
     - EN retimed to CLK, all rings released at one CLK edge, second rank
       preset to four or five ones, slip detector restarts the loop.
     - Every convert run starts from EN; row startup at every corner; edges
       bench (overload then recovery).
   * - EN rising 3 ns after START pairs STOP with the next START, so every
       later sample reads -12.8 ns.
     - Blocks function
     - Both input-PFD flops cleared at every rising CLK edge.
     - Edges bench, row recovery (dropped STOP, stray STOP, EN between START
       and STOP): each recovers at once at tt, but the EN restart is
       followed by one SRO overflow and the row is pending.
   * - A search on signs can end a whole 60 ps step from zero (+55 ps at
       code 21, -5 ps at code 22).
     - Blocks offset_trimmed
     - After the five bit decisions the engine compares c and c + 1 and
       keeps the smaller magnitude.
     - Trim bench (row offset_trimmed) runs that comparison.
   * - The pole-radius budget ignored the excess loop delay: at 2 ns and a
       loop gain of 1.5 the radius is 0.943.
     - Degrades margin, blocks loop_stability at high gain
     - Loop gain at most 1.0 at every corner; the model computes the radius
       with the delay term.
     - Row loop_stability (model, not built yet).
   * - A 0.5% FS parabolic bow alone gives 23 to 34 ps rms of harmonics for a
       7.2 ns sine, which leaves no SNDR margin.
     - Degrades sndr margin
     - INL budget 0.15% FS with a least-squares line, noise 12 ps.
     - Rows inl and sndr (model, not built yet).
   * - CI is above its 30 minute aim with every binding row on transistors.
     - Degrades the aim only
     - None that keeps the rows on transistors; long sweeps are make
       targets and the README gives the measured CI time.
     - The CI log.
   * - Half-tail mismatch scales positive and negative inputs differently
       (2% gives tin + 0.01 abs(tin)), a bend that trim cannot remove and
       the model does not see.
     - Degrades sndr and inl
     - The trim bench measures the UP_IN and DN_IN gains apart under
       mismatch; half-tails budgeted at 0.3% sigma, to be passed to the
       model as two gains.
     - Row half_tail_match (trim bench, 10 samples at every corner); the
       model's two-gain input is pending with the model.
   * - The trim bench and the engine could search on opposite signs, and
       TRIM had no defined direction, so a trim DAC wired to pass the bench
       sends the real engine to code 0 or 31.
     - Blocks offset_trimmed on silicon
     - TRIM[i] = 1 sinks from SUMP, so a higher code lowers the output. The
       bench offset is the reading at zero input (positive when CCO_P is
       fast), the same sign as the engine's sum, and the search keeps a bit
       while the reading stays positive.
     - Trim bench; the model's trim direction against transistors once the
       model exists.
   * - START allowed at 9 ns puts STOP at 1 ns for -8 ns, inside the input
       PFD's clear pulse, and the macro then reads about +11 ns in every
       sample.
     - Blocks function at the range edge
     - START is specified 10 to 11 ns after CLK, so STOP falls 2 to 19 ns
       after it; the clear pulse ends well before 2 ns at ss_cold.
     - Row input_range at every corner: STOP 2 ns after CLK at -8 ns and
       START 11 ns after CLK at +8 ns, judged on the net UP_IN - DN_IN width.
