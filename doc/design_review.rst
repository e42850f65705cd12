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
       and STOP): each recovers at once at tt, and the overload within
       2 samples on the second circuit.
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
     - Row loop_stability on the model bench at every corner (CI run K:
       0.798 at ss_cold, with 2.5 to 5.0 ns of lag in the delay).
   * - A 0.5% FS parabolic bow alone gives 23 to 34 ps rms of harmonics for a
       7.2 ns sine, which leaves no SNDR margin.
     - Degrades sndr margin
     - INL budget 0.15% FS with a least-squares line, noise 12 ps.
     - Rows inl and sndr on the model bench, five samples a corner (CI run
       K: 0.222% FS and 51.95 dB at ss_cold, sample 3).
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

Review of the first circuit
---------------------------

The first whole circuit was read block by block and run at inputs and
START phases that no bench uses. Each row below is a case that a run or the
netlist showed, with its state after the second circuit. Figures are from
the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8. Centre sources (w = 26) and trim reference (w = 0.42) mirrored
       from the w = 4 unit moved apart over corners: CCOs +23% at ss_cold
       against +7.5% for the SRO, trim step 87.4 ps under mismatch.
     - Blocks trim_step
     - Every ratio from units of one size; centre sources on their own lvt
       unit and gate lines; trim LSB 1/96 of the half-tail unit. CCO and
       SRO now shift +11.0/+7.6% (ss_cold) and -7.9/-9.2% (ff_hot).
     - Row trim_step (trim bench, 10 samples a corner); cco_tune and
       sro_tune at every corner. On the drawn pair trim_step read 91.8 ps
       at ss_cold (CI run E); with the steering mended it reads at most
       68.9 ps (ff_hot, CI run F), met.
   * - 9. A 100 mV step on VDDA shifted the offset by 63.8 ps at ss_cold
       through VBP and VBPC, whose sinks sit at the edge of triode there.
     - Blocks supply_step
     - Centre sources moved to VBCS and VBCC, which follow VDDA within
       3 mV. The deck now reads the shift against a run without the step on
       the same sample, which removed a 10 to 25 ps reading floor; 5.1 ps at
       worst on the drawn pair under mismatch (CI run F).
     - Row supply_step (supply_step deck).
   * - 10. At ss_cold the loop read -0.23 ns at tin = 0 where the CCO-pair
       bench read +0.12 ns at the same code.
     - Blocks offset_trimmed on the product
     - The bench drove the DAC with D ahead of DB and the quantizer with
       DB ahead of D, which alone moved the bench by 150 ps at ss_cold; the
       fixture now follows the quantizer. An order-insensitive DAC is
       still to come.
     - Row offset_agreement (convert at tin = 0 runs the CCO-pair deck),
       at tt: 6.4 ps on the drawn pair (CI run F); the other corners wait
       for the model's points.
   * - 11. Function read 1.875% FS at -7.2 ns at ss_cold, against 2%.
     - Degrades margin
     - Follows finding 10. On the drawn pair, with its steering and taps
       mended, 1.05% FS at ss_cold, +7.2 ns (CI run F): function met,
       function_budget missed by one count, and a 100 ps step ceiling reads
       0.57% there (`signoff sim`).
     - Rows function and function_budget (1.0% FS).
   * - 12. Codes at tin = 0 spread with sigma 0.90 (tt), twice what the
       budgeted loop gain gives.
     - Threatens loop_stability, sndr
     - Measured in the loop, from each ring's frequency fitted to its own
       edges in the convert waves, the loop gain is 0.53 to 0.97 and the
       pole radius 0.65 to 0.88 (schematic). The spread came from the SRO:
       its restorers paired the PH transitions (9 states a cycle, not 18)
       and it ran 10% fast, so theta1 sat off zero. Stronger restorers fix
       both (sigma 0.61 at tt, tin = 0, in one run).
     - loop_sro_phases bench; convert runs at tin = 0 and +-7.2 ns.
   * - 13. SRO UP side 22.9 MHz, DN side 30.7 MHz.
     - Degrades sndr margin
     - Dump node at the ring level and an 11 µA DN group balance the
       pulsed gains. With the stronger restorers, through the inner PFD
       (sro_pulse, schematic), the sides are 1.6% (tt), 3.3% (ss_cold) and
       4.8% (ff_hot) apart small-signal, and 10.1%, 9.7% and 10.5% at 0.4
       cycle; the held sides (sro_tune) stay 14 to 45% apart.
     - Row sndr, which runs the model on the SRO's measured pulsed sides
       (2.3%, 3.6% and 1.4% apart at tt, ss_cold and ff_hot, nominal, CI
       run K) and holds at every corner and sample.
   * - 14. Nine samples after an EN restart at +3.6 ns one sample advanced
       the SRO 30 states.
     - Blocks recovery
     - The SRO holds its word and restarts within 2.3 ns of EN with no lost
       cycle at every corner. On the second circuit the edges bench
       recovers within 2 samples at tt (signoff sim), with no SRO overflow
       after the restart; which of the SRO changes removed it was not
       isolated. On the drawn pair the overload took 3 samples (CI run E);
       with the steering mended it takes 2 (CI run F), met.
     - Row recovery (edges bench); sro_restart bench.
   * - 15. CI ran 98 of its 120 minutes with 9 convert runs.
     - Blocks every later CI
     - Inverter output loads, startup at the convert step, trim search on
       predicted offsets. A looser reltol moved the transfer at +-3.6 ns
       and was not taken.
     - The wall time and CPU sum that .ci/run prints.
   * - 16. The 25 ps agreement is finer than a 128-sample mean (39 ps).
     - Degrades the check
     - The loop's mean is corrected by theta1 at both ends of the window.
     - Convert prints loop_reading_ps and theta1_change.
   * - 17. Finding 12 must be settled before the CCO pair is drawn.
     - Orders the work
     - The loop gain was measured before the pair was drawn. The drawn
       rings run about 23% slower than the schematic, which lowers K1 and
       the loop gain by about as much.
     - cco_match on the extracted pair; convert runs on it.
   * - 18. A model fault that only slows the quantizer clock cannot lift
       the pole radius past 0.9.
     - Orders the work
     - The model fault will change a loop gain.
     - Pending item fault_circuit_model.
   * - 19. A startup fault in cco_pair is hidden by its extracted layout,
       and a ring that never starts voids the startup deck.
     - Blocks the fault check
     - The fault swaps the inputs of the RUN gate in control; the deck
       reads a ring with fewer than two edges as 112.8 ns. The layout fault
       leaves the VBN track of the unit row without its via to the spine.
     - Fault startup_run_gate against row startup; fault
       layout_missing_strap against the pair's LVS (signoff/cco_pair.toml).
   * - 20. The first levers for finding 15 give 20 to 25%, not 40%.
     - Degrades CI time
     - As finding 15.
     - Pending item ci_cost.
   * - 21. At ss_cold theta1 drifted over the whole 3 µs run.
     - Degrades function
     - The hold load no longer kicks the centre cascode line at EN; every
       bias line settles within 0.7 mV by 85 ns after EN at ss_cold.
     - bias_settle bench; convert prints theta1_drift (the first and the
       last 32 counted samples).

Review of the drawn pair in the loop
------------------------------------

A third reading covered the circuit with the drawn pair, its benches and the
measurement code, and the waves of a clean-clone CI.

.. list-table::
   :header-rows: 1
   :widths: 30 14 30 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22. The edges bench's "overload" (STOP 12 ns after START for 40
       samples) is not an overload: both input-PFD flops are cleared at
       every rising CLK edge, so the loop saw a moderate DC input (it read
       a mean code of 2.92, about -8 ns) and no slip, OVL or restart.
     - Reported figure measures less than it claims
     - The largest inputs that the timing window allows: 20 samples with
       no STOP (about +10 ns) and 20 samples of START at 11 ns with STOP at
       2 ns (about -9 ns) in a bench of their own, inputs, and 180 mV steps
       on VDDA and VDDD in another, overload. None of them overloads the loop:
       the SRO stays within 20 to 26 states and the inner PFD is high for
       at most 0.6 of a sample. The overload bench then holds VDDA at 1.0 V
       for 12 samples, which stops the SRO, slips the inner PFD and shows
       OVL and the restart on the whole converter.
     - Rows recovery_input (inputs bench) and recovery_supply (overload
       bench) at tt. Both print each segment's OVL samples, its samples outside the
       SRO window and its peak inner-PFD duty, and ovl_samples and
       slip_restarts over the run.
   * - 23. The converter's figures move with the step ceiling and reltol by
       as much as their limits (668, 666 and 665 counts at tt, +3.6 ns).
     - Threatens function, function_budget, offset_agreement and
       model_agreement
     - `make converge` runs convert at the CI's settings and at references
       (100 ps and reltol 1e-4, then 70 ps and 3e-5, then 50 ps and 1e-5
       until two agree within one count) at tt, -3.6 and +3.6 ns, and
       ss_cold, -7.2 and +7.2 ns. Convert prints the code sum, the
       theta1-corrected sum and error beside the raw ones, and its own CPU.
       The CCO-pair bench runs at reltol 3e-5.
     - The convergence run of 21 December (README): the first two
       references agree within one count everywhere and the CI's settings
       are within two counts of them (+1, -1, -2, -1). The trim bench
       agrees with a 20 ps ceiling within 3.1 ps (tt) and 1.2 ps (ss_cold).
       The loop's zero-input reading moved by about 25 ps between the CI's
       settings and the first reference (pending offset_agreement).
   * - 24. The CCO-pair bench's reading error is about half the
       trimmed-offset limit at ss_cold.
     - Threatens offset_trimmed, trim_step and offset_agreement
     - See the trim bench entry in the README.
     - Rows offset_trimmed and trim_step; the trim bench prints its
       reading uncertainty.
   * - 25. Every fixture fed IREF 10 µA plus 1.1 µA through the 1 MΩ source
       impedance returned to VDDA.
     - Every figure centred on the wrong reference
     - The 1 MΩ reaches VDDA through a capacitor, so the pin gets exactly
       10 µA at its operating point at every corner and still sees a VDDA
       step. Rings and SRO re-centred on it.
     - Every converter row, and `make iref` (convert at 9 and 11 µA,
       ss_cold and ff_hot, ±7.2 ns). At 9 µA it fails at ff_hot, +7.2 ns
       (slow ring at 49.5 MHz, 2 PFD slips); 11 µA not run (pending item
       iref_range).
   * - 26. The drawn rings ran at 49.2 MHz in the loop at tt, 0.8 MHz from
       fs, so the SRO's sawtooth at the ring frequency aliased to the edge
       of the band.
     - Threatens sndr
     - Ring devices 0.54 µm long with a 2 µm NMOS, and faster level
       restorers; SRO base of five units. In the loop the rings run at
       65.4 MHz at tt, 66.7 MHz at ss_cold and 63.0 MHz at ff_hot.
     - Row ring_frequency (at least 5 MHz from every multiple of fs, every
       convert run at ±7.2 ns at every corner).
   * - 27. The finished specification does not fit in CI: with the model's
       six convert runs it would take about 900 CPU-minutes.
     - Blocks the model's landing
     - The model's agreement runs at tt and ss_cold only (three more
       convert runs, not six); convert discards 8 samples instead of 24
       after the measured bias settling. .ci/run prints each bench's
       core-minutes; the README gives the estimate.
     - The CPU table that .ci/run prints; pending item ci_cost.
   * - 28. The model's half-tails were held DC currents, matched to
       0.00003%, while the pulsed slopes on transistors differ by 0.57% at
       ss_cold with no mismatch and by up to 1.25% under mismatch.
     - sndr and inl unsupported
     - The model bench reads each half-tail's pulsed line on the CCO-pair
       bench at the corner and sample (UP_IN or DN_IN pulsed at 8 and 4 ns,
       and a run with no pulse): its slope and its intercept. The model moves
       the current that gives the measured slope while a pulse is high and
       adds the intercept's charge at each pulse. A model test with unequal
       slopes bends the transfer at zero in both orders.
     - Rows sndr and inl at the lock's five samples a corner (CI run K);
       the model's tests.
   * - 29. Each ring's curve was six plateaus joined by straight lines, read
       within 0.06%, and moving the points within that error took SNDR at
       ss_cold anywhere from 49.9 to 57.1 dB. The CCO lag read shorter at
       ss_cold.
     - sndr and inl only as good as an unconverged curve
     - Eight points a ring at a 50 ps ceiling, the two plateaus next to the
       operating point fitted with the rings' beat over 450 ns, within
       5.5 kHz of a 20 ps reference at three corners (stated as 6 kHz). The
       model fits each curve with the lowest-degree polynomial inside that
       error, and the bench prints INL and SNDR over 20 draws of the points
       within it. The lag's corner trend holds at the reference (4.56,
       2.47 and 5.02 ns); its cause at ss_cold is not found.
     - The model bench's spread figures (CI run K); the curve configuration
       in dev/curve.toml at tt, ss_cold and ff_hot.
   * - 30. The .noise estimate held EN low, so it left out the rings' own
       devices.
     - The noise figure understated
     - The figure is labelled with what it covers (centre sources and DAC
       cells). The rings' own noise is not added yet.
     - Stretch row noise with its label; pending item ring_noise.
   * - 31. The model compared each code with the next sample's SRO advance,
       so the first counted sample was never checked.
     - Minor
     - The advance and the code of one clock edge are compared.
     - A model test with a known overflow in the first and in the last
       counted sample, and none counted just outside the window.
   * - 32. A 100 mV VDDD step moves the pair's offset by 23 to 81 ps.
     - Blocks supply_step
     - Not mended: strobed DAC latches held tt nominally, missed under
       mismatch and overran CI's time.
     - Row supply_step, both rails; pending.
   * - 33. D settled 2.5 ns after CLK at ss_cold; bias settles microseconds
       after power-up.
     - Documents only
     - D is taken on the next edge; EN waits for the bias.
     - Datasheet, README.
