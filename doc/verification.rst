Verification
============

This document holds what lies behind the README's results table: how the
whole converter behaves at its inputs and supplies, the convergence of the
benches' simulator settings, the model bench's settings, the block budgets,
the crossed corners, the reference-current range and the cost of CI. Every
figure names the run that made it and whether it comes from the model, the
schematic or the extracted layout.

Whole converter
---------------

The rings now run at 65.4 MHz in the loop at tt, 66.7 MHz at ss_cold and
63.0 MHz at ff_hot (fitted to CKP and CKN over the counted samples), at
least 13 MHz from fs. Before, every fixture fed IREF about 11.1 µA, because
the 1 MΩ source impedance returned to VDDA, and on that current the drawn
rings ran at 49.2 MHz, 0.8 MHz from fs. The fixtures now give exactly 10 µA
at the pin, the ring devices are 0.54 µm long instead of 0.8 µm, and the
SRO has a fifth base unit, which puts its centre at 61.4 MHz at tt
(sro_tune, 2 µA bench units).

The convert bench now discards 8 samples after RUN instead of 24 (the bias
lines settle by 85 ns and the loop starts in 60 ns), which moves each
128-sample sum by up to 2 counts against CI run G's window. The convergence
run below shows the CI's settings within 2 counts of the references, so the
transfer error is the circuit's: at tt both ends of ±3.6 ns read about
2 counts towards mid-scale at the last reference (486 and 666 against 483.8
and 668.2), a gain about 1.2% low, and function_budget misses at ff_hot,
−7.2 ns (1.54% FS), ss_cold, −7.2 ns (1.14%) and tt, +7.2 ns (1.05%).

At tin = 0 the loop reads +9.4 ps at tt (corrected by the first
integrator's phase at both ends of the window) and the CCO-pair bench
+56.1 ps at the same trim code in CI run I, 46.8 ps apart, so
offset_agreement stays open. At the first convergence reference the loop
reads +33.0 ps. The pair bench's reading follows the DAC cells that switch
each sample, about 11 ps a cell, so its fixture now drives a six-sample
mid-code pattern that switches 8.33 cells a sample, as the loop does at
tin = 0 (8.35). It reads +56.1 ps at tt (``signoff sim dev/pair.toml
halftail``, schematic DAC, extracted pair, nominal), 23.1 ps from the loop
at the reference and within the row's 25 ps, but about 47 ps from the
loop at the CI's settings. Playing the loop's recorded D words into the
pair bench gave +57.3 ps. Four other differences were each tried in one
run and moved the gap by less than 15 ps: the rings' phase difference in
the pair bench (0 to 0.44 cycle), coincident 400 ps pulses on UP_IN and
DN_IN, the converter's output loads on D, and the SRO on a bias tree of
its own in the loop.

At ss_cold (``make offset-corners``, convert at tin = 0 outside CI, on the
converter of a9a5d70) the loop reads −172.1 ps at the CI's settings and
−116.7 ps at the first reference, against −53.0 ps on the pair bench, so
the agreement is missed there by far (pending item offset_agreement_corners). A count of the
128-sample sum is worth about 40 ps of input, so the convergence table's
2-count agreement does not settle the zero-input reading, which moved by
24 ps at tt and 55 ps at ss_cold between the CI's settings and the
reference.

Three whole-converter benches at tt cover the events at the pins. The
edges bench drops a STOP, adds a stray one and takes EN low between START
and STOP. The inputs bench drives the largest inputs that the timing window
allows: no STOP for 20 samples, which the input PFD's clear turns into
about +10 ns, and START at 11 ns with STOP at 2 ns for 20 samples (about
−9 ns). The overload bench steps VDDA and VDDD by 180 mV to the edge of
their range while STOP is missing. None of this overloads the loop: the SRO
stays within 20 to 26 states, the inner PFD is high for at most 0.6 of a
sample, and OVL never rises, so no legal input overloads the loop. To show
OVL and the restart on the whole converter, the overload bench then holds
VDDA at 1.0 V for 12 samples with STOP missing: the SRO stops, the inner PFD
slips, OVL rises and the loop restarts (OVL high in 2 samples, 2 restarts,
the loop clean again 12 samples after VDDA returns).

Convergence
-----------

``make converge`` runs the convert bench at tt, ±3.6 ns and ss_cold, ±7.2 ns
at the CI's settings (200 ps step ceiling, reltol 1e-3) and at references
(100 ps and 1e-4, then 70 ps and 3e-5, then 50 ps and 1e-5 only where the
first two disagree), and ``python3 dev/converge.py table`` tabulates them. The
run below (schematic blocks with the extracted CCO pair, no mismatch, 8
discarded and 128 counted samples) is the convergence run of 21 December:
references on commit 16b71ed, CI settings on 8ee336a, whose converter decks
differ only in the fixture's IREF parameter, 10 µA in both. Its CPU minutes
were taken with 8 to 12 runs sharing the 8 cores. The corrected sum adds
back the first integrator's phase change over the window.

.. list-table::
   :header-rows: 1

   * - Corner
     - tin
     - Bench
     - Step
     - reltol
     - Code sum
     - Corrected sum
     - Error (% FS)
     - Corrected (% FS)
     - θ1 change (cycle)
     - CPU (min)
   * - tt
     - -3.6n
     - convert
     - 200p
     - 1e-3
     - 487
     - 486.3
     - 0.771
     - 0.610
     - -0.060
     - 28.2
   * - tt
     - -3.6n
     - convert_ref1
     - 100p
     - 1e-4
     - 486
     - 486.0
     - 0.527
     - 0.535
     - 0.003
     - 72.4
   * - tt
     - -3.6n
     - convert_ref2
     - 70p
     - 3e-5
     - 486
     - 486.1
     - 0.527
     - 0.557
     - 0.011
     - 123.6
   * - tt
     - 3.6n
     - convert
     - 200p
     - 1e-3
     - 665
     - 665.4
     - 0.771
     - 0.681
     - 0.034
     - 29.5
   * - tt
     - 3.6n
     - convert_ref1
     - 100p
     - 1e-4
     - 666
     - 666.3
     - 0.527
     - 0.451
     - 0.029
     - 74.6
   * - tt
     - 3.6n
     - convert_ref2
     - 70p
     - 3e-5
     - 666
     - 666.4
     - 0.527
     - 0.434
     - 0.035
     - 131.1
   * - ss_cold
     - -7.2n
     - convert
     - 200p
     - 1e-3
     - 387
     - 387.0
     - 1.143
     - 1.132
     - 0.005
     - 26.4
   * - ss_cold
     - -7.2n
     - convert_ref1
     - 100p
     - 1e-4
     - 388
     - 388.9
     - 0.898
     - 0.683
     - 0.088
     - 67.7
   * - ss_cold
     - -7.2n
     - convert_ref2
     - 70p
     - 3e-5
     - 389
     - 389.3
     - 0.654
     - 0.573
     - 0.034
     - 118.0
   * - ss_cold
     - 7.2n
     - convert
     - 200p
     - 1e-3
     - 757
     - 757.5
     - 0.811
     - 0.688
     - 0.052
     - 27.1
   * - ss_cold
     - 7.2n
     - convert_ref1
     - 100p
     - 1e-4
     - 758
     - 758.2
     - 0.566
     - 0.510
     - 0.023
     - 66.9
   * - ss_cold
     - 7.2n
     - convert_ref2
     - 70p
     - 3e-5
     - 758
     - 758.8
     - 0.566
     - 0.375
     - 0.079
     - 115.2

At tt, tin = -3.6n the references agree within 1 count, and the CI settings are +1 counts from the last reference.
At tt, tin = 3.6n the references agree within 1 count, and the CI settings are -1 counts from the last reference.
At ss_cold, tin = -7.2n the references agree within 1 count, and the CI settings are -2 counts from the last reference.
At ss_cold, tin = 7.2n the references agree within 1 count, and the CI settings are -1 counts from the last reference.

The two references agree within one count at every point and the third was
not needed. The CI's settings are within two counts of the last reference
everywhere; ss_cold, −7.2 ns is at that edge (387 against 389, 1.14 against
0.65% FS). The references cost 2.5 and 4.4 times a CI run, so the CI keeps
its settings. At tt, tin = 0 the first reference reads the loop at +33.0 ps
(θ1-corrected) where the CI's settings read +9.4 ps on the same window, so
the loop's zero-input reading is the figure that converges least (see
offset_agreement in ``signoff/pending``).

The CCO-pair bench that the trim rows use was not converged in its step
ceiling: its zero-input reading follows the DAC cells that switch each
sample, about 11 ps a cell, and those edges were under-resolved at reltol
1e-3 (see the design notes). At 70 ps and reltol 3e-5 it agrees with a 20 ps
ceiling (``signoff sim dev/converge_trim.toml trim`` and ``trim_fine``,
``--samples 0``, commit 8ee336a; schematic bias and DAC with the extracted pair, no mismatch):

.. list-table::
   :header-rows: 1

   * - Corner
     - Ceiling
     - Untrimmed offset
     - Trimmed offset (code)
     - Largest step
     - Gain
     - Uncertainty
   * - tt
     - 70 ps
     - 63.0 ps
     - 10.2 ps (17)
     - 54.26 ps
     - 0.9027 MHz/ns
     - 3.1 ps
   * - tt
     - 20 ps
     - 66.1 ps
     - 12.5 ps (17)
     - 54.26 ps
     - 0.9022 MHz/ns
     - 3.2 ps
   * - ss_cold
     - 70 ps
     - −44.4 ps
     - 18.3 ps (15)
     - 54.41 ps
     - 1.0493 MHz/ns
     - 5.5 ps
   * - ss_cold
     - 20 ps
     - −43.6 ps
     - 19.5 ps (15)
     - 54.44 ps
     - 1.0492 MHz/ns
     - 5.4 ps

On the present fixture (the loop's six-sample DAC pattern, commit
d8b4b23) the pulsed runs moved to reltol 1e-4 while the zero-input runs
keep 3e-5, which saves about 15% of the trim bench. Each setting below is
one run of ``signoff sim dev/converge_trim.toml trim`` (and ``trim_fine``
for the 20 ps reference, all at 3e-5), schematic bias and DAC with the
extracted pair, no mismatch. The old settings were run with
``CCO_RELTOL=3e-5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt: reference, old, new
     - ss_cold: reference, old, new
   * - Untrimmed offset (ps)
     - 59.41, 56.11, 56.15
     - −52.91, −52.98, −52.95
   * - Trimmed offset (ps), code
     - 4.33, 1.47, 1.47 (17)
     - 14.04, 13.67, 13.67 (15)
   * - Largest step (ps)
     - 54.36, 54.33, 54.35
     - 54.33, 54.29, 54.31
   * - Input gain (MHz/ns)
     - 0.90213, 0.90248, 0.90191
     - 1.0508, 1.0510, 1.0515
   * - Half-tail match (%)
     - 0.399, 0.342, 0.280
     - 0.296, 0.300, 0.340
   * - UP and DN slopes (MHz/ns)
     - 0.9108 and 0.9072, 0.9106 and 0.9075, 0.9104 and 0.9078
     - 1.0243 and 1.0213, 1.0238 and 1.0207, 1.0248 and 1.0213
   * - UP intercept (kHz)
     - −68.9, −64.5, −67.0
     - 207.0, 212.3, 209.6
   * - DN intercept (kHz)
     - 57.6, 58.2, 58.6
     - −166.9, −174.8, −161.6

Every trim-row figure is within 5 ps of the reference and every gain and
slope within 0.1%. The intercepts, which only the model reads, are within
2.6 ps of the reference except the DN intercept at ss_cold (5.2 ps, see the
design notes). A sample of the trim bench took 75 to 88 s of CPU at the new
settings against 83 to 106 s at the old ones on this machine.

Model bench settings
--------------------

The loop model is only as good as the block figures under it, so the
figures that set its INL and SNDR are read at settings that a finer
reference confirms.

Each ring's curve has eight points, six of them at ±1, ±7 and ±9 µA about
the ring's zero-input current (the loop moves each ring by about ±8 µA of
half-tail and ±9 µA of DAC) and two at the ends that trim codes 31 and 0
reach. The CI settings (50 ps ceiling, reltol 1e-4, 130 ns from EN, 50 ns
after a step, 70 ns windows, 450 ns for the two plateaus next to the
operating point) were run against a reference (20 ps, reltol 1e-5, 200 ns,
100 ns and 100 ns, 900 ns) with ``signoff sim dev/curve.toml curve --corner
C --samples 0`` (schematic blocks with the extracted pair, nominal):

.. list-table::
   :header-rows: 1

   * - Setting (P's offset)
     - f_P at tt
     - tt, P and N (kHz)
     - ss_cold, P and N (kHz)
   * - A (+1 µA)
     - 66.549 MHz
     - +1.25, +1.23
     - −1.06, −0.93
   * - C (+7 µA)
     - 73.265 MHz
     - +1.72, +4.63
     - −2.13, +4.35
   * - none (+9 µA)
     - 75.417 MHz
     - +1.55, +2.61
     - −0.55, +1.88
   * - AC (−1 µA)
     - 64.219 MHz
     - +1.62, +1.68
     - −0.30, −1.44
   * - AB (−7 µA)
     - 56.894 MHz
     - −1.44, +1.06
     - +2.94, −5.18
   * - ABC (−9 µA)
     - 54.331 MHz
     - −0.18, +0.86
     - +1.87, −2.17
   * - trim 31 (about −17 µA)
     - 42.872 MHz
     - −0.92, +0.51
     - −5.47, −2.97
   * - trim 0 (about +17 µA)
     - 83.986 MHz
     - +0.43, −0.87
     - −1.88, −4.84

The worst point reads 4.6 kHz from the reference at tt, 5.5 kHz at ss_cold
and 3.3 kHz at ff_hot, so the bench states 6 kHz (cco_frequency_error_mhz).
The model fits each ring with the lowest-degree least-squares polynomial
whose worst residual stays within that error (degree 4 for both rings in
every run of CI run K), and the model bench reruns INL and SNDR with every
point of both rings moved by a seeded draw within ±6 kHz (20 draws). In CI
run K the SNDR of every run stays within a spread of at most 0.94 dB
(ff_hot, sample 3), and the worst sample reads 51.66 to 52.32 dB (ss_cold,
sample 3, nominal 51.95 dB), so the sndr row's margin of about 4 dB does
not rest on the curves' read error. At 10 kHz the spread reached 1.4 dB on
one sample (model on the figures of an earlier run, ss_cold, sample 5).

The pair's lag, which sets the pole radius with the CLK-to-D delay and the
SRO's lag, reads 4.57, 2.47 and 5.01 ns at tt, ss_cold and ff_hot at the CI
settings and 4.56, 2.47 and 5.02 ns at the reference. It is shorter at
ss_cold, and not by a reading error: it holds at 20 ps and on another set of
steps. From the plateau voltages each SUM node sees 4.65 kΩ at tt and
4.03 kΩ at ss_cold, so the node's effective capacitance falls from about
985 to 613 fF. Charge that the DAC cells kick in as they switch may be read
as part of the lag, because both grow with the step; that was not tested.

The half-tails reach the model as the lines that the CCO-pair bench reads
with UP_IN or DN_IN pulsed once a sample at 8 and 4 ns against a run with no
pulse (tdc/blocks/halftail.py): each side's slope of fP − fN against width
and its intercept at zero width. The model turns them into currents with
its own ring slopes, so its pulsed gain equals the measured one, and each
pulse adds its intercept's charge. Their convergence is in the trim table
above. The noise figure covers the centre sources and DAC cells only: the
held deck keeps EN low, so the rings' own devices carry no current there,
and the figure says so.

Block budgets
-------------

The plan's first-cut budgets against what the blocks reach, from the block
benches under ``benches/blocks/`` (schematic, no mismatch, dev configurations
in ``dev/``), on the second circuit, with the schematic pair and the 11.1 µA
that the fixtures then fed IREF. They have not been run again since the
rings were re-centred, except where the results above give a figure: the
drawn rings at 65.4 MHz in the loop at tt and the SRO at 61.4 MHz. The faster
rings raise kv1 and so K1 and the loop gain by about the 23% that the drawn
rings had lost, back to the schematic figures below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Plan
     - Reached
     - Bench
   * - CCO centre frequency
     - 65 MHz
     - 64.86 / 64.85 MHz (P / N) at tt
     - cco_tune
   * - CCO centre shift from tt
     - within 5% of the SRO's
     - +11.0% ss_cold, −7.9% ff_hot (SRO +7.6%, −9.2%)
     - cco_tune, sro_tune
   * - K1 = kv1·I_DAC
     - 2.0 MHz
     - 1.89 (tt), 2.18 (ss_cold), 1.74 MHz (ff_hot)
     - cco_tune
   * - kv1·ΔI
     - 16 MHz
     - 15.18 (tt), 17.47 (ss_cold), 13.98 MHz (ff_hot)
     - cco_tune
   * - Ring node voltage
     - at most 1.17 V at ss_cold
     - 1.00 V tt, 1.06 V ss_cold, 0.94 V ff_hot
     - cco_tune
   * - CCO pair supply current
     - about 130 µA
     - 137.6 µA at tt
     - cco_tune
   * - Bias settling after EN
     - within the discarded samples
     - every line within 0.7 mV by 85 ns at ss_cold
     - bias_settle
   * - SRO centre
     - 62.5 MHz, within 15%
     - 57.95 (tt), 61.16 (ss_cold), 54.22 MHz (ff_hot), with the stronger restorers
     - sro_tune
   * - SRO gain with loop pulses
     - about 26 MHz
     - 20.6 (tt), 23.4 (ss_cold), 19.6 MHz (ff_hot) small-signal; sides within 1.6, 3.3 and 4.8% small-signal, 9.7 to 10.5% at 0.4 cycle
     - sro_pulse
   * - SRO gain held
     - about 26 MHz
     - UP 20.9, DN 26.2 MHz at tt (sides 22% apart; 14% ss_cold, 45% ff_hot)
     - sro_tune
   * - Loop gain 36·K1·ΔF2·Ts²
     - 0.75, at most 1.0
     - 0.53 to 0.97 in the loop, pole radius 0.65 to 0.88 with the 5.8 to 7 ns the loop sees
     - ring frequencies fitted to their own edges in the convert waves (CI run C)
   * - Excess delay, CLK to D
     - at most 2 ns at ss_cold
     - 0.87 ns at tt, 1.47 ns at ss_cold
     - quant_pattern
   * - Trim LSB
     - 60 ps
     - 49.6 to 52.9 ps from the MSB weight
     - cco_tune

The CCOs track the SRO within 3.4 points at both outer corners, against
15 points on the first circuit. The loop gain holds at 1.0 or below at every
corner as the loop sees it, but the loop sees 5.8 to 7 ns of delay, not the
budgeted 2 ns, because both ring oscillators follow their currents through
2 to 3 ns lags; the model must carry those lags. The code spread at tin = 0
(sigma 1.01 at tt, twice an ideal loop's) came from the SRO's level
restorers, which paired the PH transitions, and from an SRO running 10%
fast; stronger restorers fix both (sigma 0.61 in one run at tt). These
budgets are from the schematic pair; the drawn pair runs about 23% slower,
which lowers K1 and the loop gain by about as much.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges (``make crossed``, no mismatch): ss at −40 °C and
1.62 V (the locked ss_cold), ff at 85 °C and 1.62 V, ss at 85 °C and 1.98 V,
and ff and ss devices at 27 °C and 1.8 V with the other side's R and C. The
CCO pair is simulated from its drawn layout there too, every other block
from its schematic, all on exactly 10 µA. On the circuit as it now stands
nothing failed at a crossing. The drawn rings run at 61.0 to 66.8 MHz with
the DAC at mid code (SUM 0.77 to 0.92 V), the bias units give 1.98 to
2.03 µA, the SRO centre lies within 56.5 to 66.4 MHz, the input range is
within 49 ps of 8 ns, and the PFD, quantizer and control benches work at
every crossing (quantizer CLK to D at most 1.47 ns, the slip detector
restarts the loop). Two failures came before. On the second circuit the
SRO's level restorers stopped toggling with DN held at ss, 85 °C, 1.98 V,
and longer restorer loads mended it. With the re-centred rings the CCO
pair's own level restorer was too slow at the locked ss_cold (see the
design notes), and faster restorer loads mended it. The bias bench, which
ramps VDDA from zero, feeds IREF from an ideal source that ramps with it,
because a 1 MΩ source impedance held at zero DC current needs an operating
point at full supply.

Reference current range
-----------------------

``make iref`` runs the convert bench with 9 and 11 µA into IREF at ss_cold and
ff_hot, ±7.2 ns (dev/iref.toml, schematic blocks with the extracted pair).
The 9 µA half ran on commit 8ee336a (`signoff sim dev/iref.toml convert
--corner ss_cold_iref_low,ff_hot_iref_low`), the 11 µA half on d0d85a9
(``--corner ss_cold_iref_high,ff_hot_iref_high``).

.. list-table::
   :header-rows: 1

   * - Corner, IREF
     - tin
     - Error
     - PFD slips
     - SRO overflows
     - Rings
   * - ss_cold, 9 µA
     - −7.2 ns
     - 1.14% FS
     - 0
     - 0
     - 61.7 MHz
   * - ss_cold, 9 µA
     - +7.2 ns
     - 0.08% FS
     - 0
     - 0
     - 61.7 MHz
   * - ff_hot, 9 µA
     - −7.2 ns
     - 1.54% FS
     - 0
     - 0
     - 58.6 MHz
   * - ff_hot, 9 µA
     - +7.2 ns
     - 77% FS
     - 2
     - 24
     - 59.3 and 49.5 MHz
   * - ss_cold, 11 µA
     - −7.2 ns
     - 45% FS
     - 0
     - 24
     - 58.8 and 66.9 MHz
   * - ss_cold, 11 µA
     - +7.2 ns
     - 0.08% FS
     - 0
     - 1
     - 71.6 MHz
   * - ff_hot, 11 µA
     - −7.2 ns
     - 1.05% FS
     - 0
     - 0
     - 67.2 MHz
   * - ff_hot, 11 µA
     - +7.2 ns
     - 0.08% FS
     - 0
     - 0
     - 67.2 MHz

At ff_hot with 9 µA the slow ring runs at 49.5 MHz at +7.2 ns, next to fs,
the first integrator's phase drifts by 19 cycles over the window, and the
loop slips. At ss_cold with 11 µA, −7.2 ns, the SRO leaves its window in
24 samples and the first integrator drifts by 16 cycles, and at +7.2 ns one
sample overflows. The macro therefore converts over ±7.2 ns only near the
nominal 10 µA, and the IREF range stays open in ``signoff/pending``.

CI time
-------

``.ci/run`` prints its wall time, the CPU sum of every simulation and
script that it ran, each bench's core-minutes (the wall time of each
single-thread run that signoff left, from ``tdc/cputable.py``) and the sum
of those core-minutes over the mean core-minutes of a convert run, because
machines of this kind differ by up to two times in speed and their benches
do not scale alike. CI run M, on a clean clone of 46255a7 with an empty
HOME on this 8-core machine, took 6,498 s of wall time (108 minutes) and
46,245 s of CPU (771 minutes). This machine is of the slow kind: a convert
run's transistors took 22 to 28 core-minutes under CI's load, where run K's
machine took about 12.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes, run M
     - Core-minutes, run K
   * - convert (with the block benches and the model at each point; run M
       simulates the block benches once a corner)
     - 12
     - 337.6
     - 243.4
   * - model (18 runs, and 3 under the SRO fault)
     - 21
     - 123.6
     - 102.4
   * - trim
     - 30 samples
     - 141.1
     - 45.8
   * - supply_step
     - 30 samples, three runs each in run M, two in run K
     - 108.3
     - 26.3
   * - inputs, overload, edges
     - 1 each
     - 15.5, 15.0, 12.0
     - 10.7, 10.1, 8.5
   * - startup, input_range
     - 3 each
     - 5.7, 4.2
     - 3.5, 1.7
   * - faults outside their benches, cells
     -
     - 4.0
     - 8.9
   * - flow, logic
     - 1 each
     - 6.3, 0.1
     - 3.3, 0.1
   * - cco_pair.toml (DRC, LVS, cco_match, layout fault)
     -
     - 1.8
     - 1.2

Run M summed 775.3 core-minutes, and its convert runs took 28.1 on
average, so the CI cost 27.6 convert runs' worth against the 22 allowed
(pending item ci_cost). The ratio overstates the growth since run K: nine
of run M's twelve convert runs read their block figures from the run that
simulated them, so its mean convert run is mostly the transistors, and
the supply-step bench now has a third run a sample (the VDDD step).

What keeps CI within its 120 minutes on this machine:

- Block decks that several runs simulate on the same circuit run once
  (``tdc/deckcache.py``). A deck's key is what ngspice reads: its lines,
  the lines of the files that it includes and the subcircuits that it
  reaches, without comments, folder names or the converter's input, with
  the simulator's version and settings. The five inputs of a corner share
  the convert bench's CCO-pair batch and block figures: the run that finds
  no other run of its corner at work simulates them before its converter
  run, and the others read them after theirs. The model bench shares each
  mismatch sample's CCO-pair batch with the trim bench, its nominal ring
  curves with the convert bench, and its runs under the SRO fault the
  decks that the fault leaves alone. A kept result is the set of files
  that its one simulation wrote, linked into each run's folder; two trim
  runs at tt gave the same figures, the second in a second.
- The supply-step deck ends 25 ns after its judged window, 270 instead of
  350 ns a run; the late window that no row judged is gone.
- The strobed DAC latches of 20a116e are withdrawn (design notes). With
  them a convert run took 47.0 core-minutes on another machine of this
  kind, and that CI stopped at its 120 minutes after 942 core-minutes,
  before the model bench.
- Earlier: the CCO-pair bench's pulsed runs at reltol 1e-4 (about 15% of
  the trim bench, every trim figure within 5 ps of its 20 ps reference) and
  the model's agreement points without the noise deck. A single
  supply-step run instead of one against a run without the step missed
  that reading by 5 to 9 ps (see the design notes).

What is left: the twelve converter runs themselves (about 300
core-minutes here), the trim bench's CCO-pair batches and final
candidates at every sample, and the model bench's ring-curve decks (450 ns
plateaus next to the operating point span most of the rings' slow beat),
which set the model's SNDR at the worst corner. signoff runs the three
pin-event benches and the faults last, so about 18 minutes of run M's
wall time had three or fewer runs at work.
