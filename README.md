# punctualtdc

punctualtdc is a second-order delta-sigma time-to-digital converter, a hard
macro on SKY130 for an indirect time-of-flight depth sensor. It converts the
interval from a START edge to a STOP edge, repeated at fs = 50 MHz, over
±8 ns into a noise-shaped code of ten levels. A 500 kHz filter after the macro
resolves tens of picoseconds. Phase, not voltage, is integrated: a pair of
current-controlled ring oscillators is the first integrator, and a switched
ring oscillator read through flip-flops and XOR gates is the quantizer with
its own first-order shaping. The XOR differencing rotates the code through
the nine feedback DAC cells, so DAC mismatch is shaped too, and the loop
rather than a calibration table sets linearity. The loop follows "A Highly
Digital Second-Order Oversampling TDC" (Section II), scaled to 9-stage rings
and 1.8 V devices.

```
 START ─┐                  ┌───────────── cco_pair ──────────────┐
        ├─ pfd (input) ─UP_IN/DN_IN─► half-tails ─► CCO_P ─CKP──┐│
 STOP  ─┘  cleared by CLK  │  trim DAC ◄─ TRIM[4:0]    CCO_N ─CKN─┤│
                           └──────▲───────────▲──────────────────┘│
                             SUMP │           │ SUMN    pfd (inner) + slip detector
                          dac (9 × 2 µA) ◄── D[8:0], DB[8:0]      │ UP2/DN2
                                   ▲                              ▼
 CLK ──────────────────────► quantizer (18 DFF, 9 XOR) ◄─PH[8:0]─ sro (9 stages)
 IREF ─► bias ─► VBP, VBPC, VBN, VBNC (CCO pair: own VBCS, VBCC)   control: EN retiming, clears, OVL
```

The mean code follows n̄ = 4.5 + 1.6 · tin / 8 ns, and a time is read back as
t̂ = (n̄ − 4.5) / 1.6 × 8 ns. Full scale is the 16 ns span from −8 to +8 ns.

## Results

The whole converter converts on transistors at all three corners. The CCO
pair is simulated from its drawn layout (Magic's extraction, capacitance
only), every other block from its schematic, and the kit cells from the
kit's extracted layout (parasitics "c"). No figure is from the model, which
does not run in CI yet. Every figure below comes from CI run J, `.ci/run`
on a clean clone of commit 0e1e022 with an empty HOME, which ended in
SIGNOFF OPEN with every failing row on the pending list; CI run I, on
8995c29 before the logic was added, gave the same converter figures. The
datasheet (doc/datasheet.rst) gives the results with their sources, the
main curves and the tester procedure.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt | ≤ 2 % FS | 1.05 % FS | tt, +7.2 ns | met |
| function | ≤ 2 % FS | 1.54 % FS | ff_hot, −7.2 ns | met |
| function_budget (own) | ≤ 1.0 % FS | 1.54 % FS | ff_hot, −7.2 ns (ss_cold −7.2 ns 1.14 %, tt +7.2 ns 1.05 %) | pending |
| overflow_pfd | 0 slips | 0 | every corner, ±7.2 ns | met |
| overflow_sro | 0 samples | 0 | every corner, ±7.2 ns | met |
| power | ≤ 1 mW | 0.63 mW | tt, +7.2 ns | met |
| startup | ≤ 100 ns | 60.4 ns | ss_cold | met |
| offset_untrimmed | ±1 ns | 0.54 ns | ff_hot, 10 samples | met |
| offset_trimmed | ±50 ps | −27.3 ps | tt, 10 samples | met |
| trim_step | ≤ 80 ps | 58.6 ps | ff_hot, 10 samples | met |
| supply_step | ≤ 20 ps | 5.3 ps | ss_cold, 10 samples | met |
| half_tail_match (own) | ≤ 1.0 % | 1.25 % | ss_cold, 10 samples (1 of 30 above) | pending |
| offset_agreement (own) | ≤ 25 ps | 46.8 ps | tt | pending |
| ring_frequency (own) | ≥ 5 MHz from k·fs | 13.0 MHz | ff_hot | met |
| input_range (own) | ≤ 100 ps | 48.8 ps | ss_cold | met |
| recovery (own) | ≤ 2 samples | 0 samples | tt, edges bench | met |
| recovery_input (own) | ≤ 2 samples | 1 sample | tt, inputs bench | met |
| recovery_supply (own) | ≤ 2 samples | 0 samples | tt, overload bench | met |
| pair_match (cco_pair.toml) | ±200 kHz | −30.0 kHz | ss_cold | met |
| logic_bench | 0 failures | 0 | Icarus | met |
| logic_reset | 0 unknown outputs | 0 | Icarus | met |
| flow_routing | 0 violations | 0 | stock flow, sky130hd | met |
| slack_slow | ≥ 0 ns | 0.728 ns (hold) | ss, 100 °C, 1.60 V, 5% derate | met |
| slack_fast | ≥ 0 ns | 0.121 ns (hold) | ff, −40 °C, 1.95 V, 5% derate | met |
| model_agreement, inl, sndr, loop_stability | | | | the model does not run in CI yet |

With the CCO-pair fixture on the loop's DAC pattern (see below) the trim
bench's figures moved by a few picoseconds against CI run H, and the worst
half-tail match moved from 1.09% (ff_hot, sample 3; 0.41% in run I) to
1.25% (ss_cold, sample 3), again the only one of 30 above the limit.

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
tin = 0 (8.35). It reads +56.1 ps at tt (`signoff sim dev/pair.toml
halftail`, schematic DAC, extracted pair, nominal), 23.1 ps from the loop
at the reference and within the row's 25 ps, but about 47 ps from the
loop at the CI's settings. Playing the loop's recorded D words into the
pair bench gave +57.3 ps. Four other differences were each tried in one
run and moved the gap by less than 15 ps: the rings' phase difference in
the pair bench (0 to 0.44 cycle), coincident 400 ps pulses on UP_IN and
DN_IN, the converter's output loads on D, and the SRO on a bias tree of
its own in the loop.

At ss_cold (`make offset-corners`, convert at tin = 0 outside CI, on the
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

Open rows and parts not yet built are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run. Until the model
exists, the convert bench does not simulate the three points (−3.6, 0 and
+3.6 ns at ss_cold) that only the model's agreement row reads; those runs
stop with that reason, and the row stays pending.

### Block budgets

The plan's first-cut budgets against what the blocks reach, from the block
benches under `benches/blocks/` (schematic, no mismatch, dev configurations
in `dev/`), on the second circuit, with the schematic pair and the 11.1 µA
that the fixtures then fed IREF. They have not been run again since the
rings were re-centred, except where the results above give a figure: the
drawn rings at 65.4 MHz in the loop at tt and the SRO at 61.4 MHz. The faster
rings raise kv1 and so K1 and the loop gain by about the 23% that the drawn
rings had lost, back to the schematic figures below.

| Quantity | Plan | Reached | Bench |
|---|---|---|---|
| CCO centre frequency | 65 MHz | 64.86 / 64.85 MHz (P / N) at tt | cco_tune |
| CCO centre shift from tt | within 5% of the SRO's | +11.0% ss_cold, −7.9% ff_hot (SRO +7.6%, −9.2%) | cco_tune, sro_tune |
| K1 = kv1·I_DAC | 2.0 MHz | 1.89 (tt), 2.18 (ss_cold), 1.74 MHz (ff_hot) | cco_tune |
| kv1·ΔI | 16 MHz | 15.18 (tt), 17.47 (ss_cold), 13.98 MHz (ff_hot) | cco_tune |
| Ring node voltage | at most 1.17 V at ss_cold | 1.00 V tt, 1.06 V ss_cold, 0.94 V ff_hot | cco_tune |
| CCO pair supply current | about 130 µA | 137.6 µA at tt | cco_tune |
| Bias settling after EN | within the discarded samples | every line within 0.7 mV by 85 ns at ss_cold | bias_settle |
| SRO centre | 62.5 MHz, within 15% | 57.95 (tt), 61.16 (ss_cold), 54.22 MHz (ff_hot), with the stronger restorers | sro_tune |
| SRO gain with loop pulses | about 26 MHz | 20.6 (tt), 23.4 (ss_cold), 19.6 MHz (ff_hot) small-signal; sides within 1.6, 3.3 and 4.8% small-signal, 9.7 to 10.5% at 0.4 cycle | sro_pulse |
| SRO gain held | about 26 MHz | UP 20.9, DN 26.2 MHz at tt (sides 22% apart; 14% ss_cold, 45% ff_hot) | sro_tune |
| Loop gain 36·K1·ΔF2·Ts² | 0.75, at most 1.0 | 0.53 to 0.97 in the loop, pole radius 0.65 to 0.88 with the 5.8 to 7 ns the loop sees | ring frequencies fitted to their own edges in the convert waves (CI run C) |
| Excess delay, CLK to D | at most 2 ns at ss_cold | 0.87 ns at tt, 1.47 ns at ss_cold | quant_pattern |
| Trim LSB | 60 ps | 49.6 to 52.9 ps from the MSB weight | cco_tune |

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

### Crossed corners

Each block's shortest bench was run once outside CI at the crossings of the
specification's ranges (`make crossed`, no mismatch): ss at −40 °C and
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

### Convergence

`make converge` runs the convert bench at tt, ±3.6 ns and ss_cold, ±7.2 ns
at the CI's settings (200 ps step ceiling, reltol 1e-3) and at references
(100 ps and 1e-4, then 70 ps and 3e-5, then 50 ps and 1e-5 only where the
first two disagree), and `python3 dev/converge.py table` tabulates them. The
run below (schematic blocks with the extracted CCO pair, no mismatch, 8
discarded and 128 counted samples) is the convergence run of 21 December:
references on commit 16b71ed, CI settings on 8ee336a, whose converter decks
differ only in the fixture's IREF parameter, 10 µA in both. Its CPU minutes
were taken with 8 to 12 runs sharing the 8 cores. The corrected sum adds
back the first integrator's phase change over the window.

| Corner | tin | Bench | Step | reltol | Code sum | Corrected sum | Error (% FS) | Corrected (% FS) | θ1 change (cycle) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -3.6n | convert | 200p | 1e-3 | 487 | 486.3 | 0.771 | 0.610 | -0.060 | 28.2 |
| tt | -3.6n | convert_ref1 | 100p | 1e-4 | 486 | 486.0 | 0.527 | 0.535 | 0.003 | 72.4 |
| tt | -3.6n | convert_ref2 | 70p | 3e-5 | 486 | 486.1 | 0.527 | 0.557 | 0.011 | 123.6 |
| tt | 3.6n | convert | 200p | 1e-3 | 665 | 665.4 | 0.771 | 0.681 | 0.034 | 29.5 |
| tt | 3.6n | convert_ref1 | 100p | 1e-4 | 666 | 666.3 | 0.527 | 0.451 | 0.029 | 74.6 |
| tt | 3.6n | convert_ref2 | 70p | 3e-5 | 666 | 666.4 | 0.527 | 0.434 | 0.035 | 131.1 |
| ss_cold | -7.2n | convert | 200p | 1e-3 | 387 | 387.0 | 1.143 | 1.132 | 0.005 | 26.4 |
| ss_cold | -7.2n | convert_ref1 | 100p | 1e-4 | 388 | 388.9 | 0.898 | 0.683 | 0.088 | 67.7 |
| ss_cold | -7.2n | convert_ref2 | 70p | 3e-5 | 389 | 389.3 | 0.654 | 0.573 | 0.034 | 118.0 |
| ss_cold | 7.2n | convert | 200p | 1e-3 | 757 | 757.5 | 0.811 | 0.688 | 0.052 | 27.1 |
| ss_cold | 7.2n | convert_ref1 | 100p | 1e-4 | 758 | 758.2 | 0.566 | 0.510 | 0.023 | 66.9 |
| ss_cold | 7.2n | convert_ref2 | 70p | 3e-5 | 758 | 758.8 | 0.566 | 0.375 | 0.079 | 115.2 |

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
offset_agreement in `signoff/pending`).

The CCO-pair bench that the trim rows use was not converged in its step
ceiling: its zero-input reading follows the DAC cells that switch each
sample, about 11 ps a cell, and those edges were under-resolved at reltol
1e-3 (see the design notes). At 70 ps and reltol 3e-5 it agrees with a 20 ps
ceiling (`signoff sim dev/converge_trim.toml trim` and `trim_fine`,
`--samples 0`, commit 8ee336a; schematic bias and DAC with the extracted pair, no mismatch):

| Corner | Ceiling | Untrimmed offset | Trimmed offset (code) | Largest step | Gain | Uncertainty |
|---|---|---|---|---|---|---|
| tt | 70 ps | 63.0 ps | 10.2 ps (17) | 54.26 ps | 0.9027 MHz/ns | 3.1 ps |
| tt | 20 ps | 66.1 ps | 12.5 ps (17) | 54.26 ps | 0.9022 MHz/ns | 3.2 ps |
| ss_cold | 70 ps | −44.4 ps | 18.3 ps (15) | 54.41 ps | 1.0493 MHz/ns | 5.5 ps |
| ss_cold | 20 ps | −43.6 ps | 19.5 ps (15) | 54.44 ps | 1.0492 MHz/ns | 5.4 ps |

### Reference current range

`make iref` runs the convert bench with 9 and 11 µA into IREF at ss_cold and
ff_hot, ±7.2 ns (dev/iref.toml, schematic blocks with the extracted pair).
The 9 µA half ran on commit 8ee336a (`signoff sim dev/iref.toml convert
--corner ss_cold_iref_low,ff_hot_iref_low`), the 11 µA half on d0d85a9
(`--corner ss_cold_iref_high,ff_hot_iref_high`).

| Corner, IREF | tin | Error | PFD slips | SRO overflows | Rings |
|---|---|---|---|---|---|
| ss_cold, 9 µA | −7.2 ns | 1.14% FS | 0 | 0 | 61.7 MHz |
| ss_cold, 9 µA | +7.2 ns | 0.08% FS | 0 | 0 | 61.7 MHz |
| ff_hot, 9 µA | −7.2 ns | 1.54% FS | 0 | 0 | 58.6 MHz |
| ff_hot, 9 µA | +7.2 ns | 77% FS | 2 | 24 | 59.3 and 49.5 MHz |
| ss_cold, 11 µA | −7.2 ns | 45% FS | 0 | 24 | 58.8 and 66.9 MHz |
| ss_cold, 11 µA | +7.2 ns | 0.08% FS | 0 | 1 | 71.6 MHz |
| ff_hot, 11 µA | −7.2 ns | 1.05% FS | 0 | 0 | 67.2 MHz |
| ff_hot, 11 µA | +7.2 ns | 0.08% FS | 0 | 0 | 67.2 MHz |

At ff_hot with 9 µA the slow ring runs at 49.5 MHz at +7.2 ns, next to fs,
the first integrator's phase drifts by 19 cycles over the window, and the
loop slips. At ss_cold with 11 µA, −7.2 ns, the SRO leaves its window in
24 samples and the first integrator drifts by 16 cycles, and at +7.2 ns one
sample overflows. The macro therefore converts over ±7.2 ns only near the
nominal 10 µA, and the IREF range stays open in `signoff/pending`.

## Loop model

tdc/loopmodel.py models the loop on block figures at one corner, in numpy
with the time loop in numba. Both CCO phases and the SRO phase are
integrated exactly between events, each ring following its node current
through its tuning curve and a first-order lag. The input and inner PFDs
are state machines (the inner one with its slip detector, which holds RUN
low for a sample and raises OVL), the quantizer is the XOR of two ranks of
the nine SRO phases, and the nine DAC cells switch the measured CLK-to-D
delay after the CLK edge. `benches/model_core.py FIGURES.json` prints the
model's figures: inl_pct_fs (a slow ramp over ±8 ns, the output filtered to
500 kHz against its least-squares line), sndr_db (a 7.2 ns sinusoid at
fs/2110 in the 500 kHz band), pole_radius (the cubic of the linear loop
with the measured delay, and the same from the simulated open loop),
noise_ps, ripple_spur_dbfs and the mean code at DC inputs.

On the ideal parameter set (tests/cases/loop_ideal.json: linear 1 MHz/µA
rings at 65 MHz, ΔI = 16 µA, 2 µA cells, an SRO at 62.5 MHz with a 26 MHz
gain, 1 ns CLK-to-D, no lags or noise) the model gives an INL of 0.020% FS,
an SNDR of 65.0 dB, a pole radius of 0.641 (0.636 simulated) and mean codes
of 3.055, 4.492 and 5.945 at −7.2, 0 and +7.2 ns, in about 10 s of CPU
with the compile. A first cut of the model bench (benches/model.py,
tdc/blockfigures.py) measures the block figures on transistors at the
corner and mismatch sample and then runs the model. Outside CI (`signoff
sim dev/model.toml model`, five samples a corner, model on transistor
block figures) it gave an INL of 0.13 to 0.30% FS, an SNDR of 50.4 to
58.1 dB and a pole radius of 0.73 to 0.82 over the three corners, with
about 4 ps rms of noise and a ripple spur of −58 to −61 dBFS. It is not in
CI yet and the convert bench prints no agreement figure, so no row reads
the model.

## Trim engine

The logic (rtl/, SystemVerilog) registers the ones count of D[8:0] as CODE
on the rising CLK edge and holds the production trim search. During the
search START and STOP are tied, so the converter's input is zero. Each trim
bit is tried from the MSB down: the bit is set, the loop settles for 32
samples, and 2·CODE − 9 is summed over 256 samples. A higher trim code
lowers the output, so a positive sum keeps the bit and a zero or negative
sum clears it. A search on signs can leave up to one whole step on one
side, so the engine then sums over 1,024 samples at the result c and at
c + 1 (unless c = 31) and keeps c + 1 only if its sum is strictly smaller in
magnitude. A whole search takes 3,552 samples (71 µs at 50 MHz), or 1,440
when c = 31.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz sample clock, rising edge |
| reset_n | input | asynchronous reset, active low; sets trim to 10000 and clears done |
| start | input | a rising edge, sampled on clk, starts a search while the engine is idle; ignored during a search |
| d[8:0] | input | quantizer bits, valid from 2 ns after the rising clk edge until the next one |
| code[3:0] | output | ones count of d, registered on the rising clk edge |
| trim[4:0] | output | trim code to the CCO pair: 10000 after reset, the trial code during a search, the result afterwards |
| done | output | high from the end of a search until the next start |

The logic bench (benches/logic.py) runs two Icarus benches. The first
drives the engine from a behavioural converter (first or second order, a
60 ps trim step, seeded noise) in 12 cases: offsets just above a code
boundary, codes that saturate at 0 and 31, and a reset in mid-search. A
reference search runs beside the engine and checks every trial code, every
decision, the result and the search length. The second checks that no
output is unknown from before the first clock edge through a whole search.
The flow bench (benches/flow.py, flow/) takes the logic through the stock
OpenROAD flow on sky130hd with the slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V, the kit's nearest library to 1.98 V) libraries and a
5% derate, and times the routed block one corner at a time. Both corners
use the flow's own extraction, because the platform gives one set of
extraction rules. The start input is taken as synchronous to CLK.

## Layout

The CCO pair is the one drawn block. `layout/cco_pair.tcl` places the kit's
device generators (one subcell a size, each in its own tap ring) in rows
about the block's vertical axis and routes them in a fixed pattern: every
terminal leaves its device upwards on metal 1, a metal 2 stub drops to a
metal 3 track in the channel above its row, and the tracks of a net meet on
a metal 2 spine at the side. `make layout` writes `build/layout/cco_pair.gds`
in a few seconds. The block measures 196 × 363 µm.

![CCO pair layout](doc/plots/cco_pair_layout.png)

| Group | Arrangement |
|---|---|
| Rings | CCO_P on the left, CCO_N its mirror image on the right, stages in columns, ring nodes through the PMOS row to the channel shared with the NMOS row |
| Centre sources | one row of 17, D P N N P P N N R P P N N P P N D, common centroid about the reference, dummies at the ends; the cascodes in the same pattern |
| Half-tails and VBN units | one row of 16, the tails ABBA ABBA between the centre units, dummies at the ends |
| Trim units | a 9 × 5 array, point symmetric, bit 0 at the centre, twelve diode units and one dummy pair |
| Steering switches | one row, mirror image about the axis: each input's two local inverters at a row end, its two switches, and between the switch pairs the two half-tail cascodes, so that the tail nodes and switch gates stay local; UP_IN and DN_IN have their spines just beyond the row ends and keep two empty tracks on each side |
| Taps | every device in a tap ring, rings of one body net merged along a row, one VSS; a group right of the axis has its body tab on its right end, so that mirrored rows are mirror images in their taps too |

`signoff/cco_pair.toml` (kind analog) holds the pair's DRC, LVS and one row
of its own on the block alone, pair_match (fP − fN at zero input and trim
code 16, from bench bias diodes, within 200 kHz). The models configuration
`signoff/tdc.toml` simulates the pair's extracted netlist (capacitance
only) in every bench that uses it. The rings are mirrored, not common
centroid: a cross-quad drawing ran the rings a third slower through its
long node wiring (see the design notes). Magic gives each ring node about
14 fF of wiring and device-level coupling, so the ring devices are sized on
the extracted netlist: stages 0.54 µm long put the drawn rings at 65.4 MHz
in the loop at tt (convert, tin = 0). Drawn and extracted, the pair alone,
with no DAC current, runs at 74.5 MHz (tt), 76.6 MHz (ss_cold) and
71.7 MHz (ff_hot), with fP − fN between −27.6 and −30.0 kHz (cco_match,
CI run G). The block measures 71,404 µm².

## Set-up

The project needs `signoff`, the sign-off command installed on the `chip`
machines, together with ngspice, Magic and netgen and the SKY130A kit under
`$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list.

```
make convert            # whole converter on transistors at typical, tin = 3.6 ns
make test               # pytest, then signoff run on signoff/cco_pair.toml and signoff/tdc.toml
```

`make convert TIN=-7.2n` picks another input. `.ci/run` installs the Python
packages in `requirements.txt` and calls `make test`. `make crossed` runs the
block benches at the crossed corners (ss at −40 °C and 1.62 V, ff at 85 °C
and 1.62 V, ss at 85 °C and 1.98 V, and ff and ss devices with the other
side's R and C), outside CI. `make converge` runs the convergence table and
`make iref` the reference-current range, both outside CI (about 1,500 and
250 CPU-minutes), and `make offset-corners` the zero-input agreement at
ss_cold (about 105). `make layout` draws the CCO pair (it is part of
`make build`), and `$PYTHON_EXE layout/plot_layout.py` redraws its plot.
`python3 doc/plot_datasheet.py --run build/signoff/tdc` redraws the
datasheet's other plots from a sign-off run (it needs matplotlib, which CI
does not install).

### CI time

`.ci/run` prints its wall time, the CPU sum of every simulation and script
that it ran, and each bench's core-minutes (the wall time of each
single-thread run that signoff left, from `tdc/cputable.py`). CI run H, on a
clean clone of 9e1eac3 with an empty HOME on this 8-core machine and nothing
else running, took 5,097 s of wall time (85 minutes) and 34,322 s of CPU
(572 minutes). CI run I, on 8995c29, took 5,504 s (92 minutes) and 31,811 s
of CPU (530 minutes), but up to three other single-thread jobs shared the
machine for most of it (a load of 9 to 11), so its wall time and its
core-minutes run high; run H's are the clean measurement. CI run J, on
0e1e022 with the logic, its flow and the logic fault, took 6,114 s
(102 minutes) and 36,842 s of CPU (614 minutes) with one other
single-thread job beside it throughout (a load of about 9); its flow bench
took 7.6 core-minutes and the logic bench 0.1.

| Bench | Runs | Core-minutes, run H | Core-minutes, run I (shared) |
|---|---|---|---|
| convert | 9, and 3 that stop at once | 257.8 | 306.4 |
| trim | 30 samples | 165.2 | 173.7 |
| supply_step | 30 samples, two runs each | 84.9 | 82.8 |
| inputs, overload, edges | 1 each | 19.1, 18.2, 14.9 | 19.0, 18.3, 15.4 |
| startup | 3 | 6.4 | 7.0 |
| input_range | 3 | 4.6 | 4.7 |
| startup fault | 3 | 1.0 | 1.0 |
| cco_pair.toml (DRC, LVS, cco_match, layout fault) | | 2.5 | 2.4 |
| logic, flow (not in runs H and I) | 1 each | | 0.1 and 7.6 (run J) |

Against CI run G, the 8 discarded samples took 56 core-minutes off the
convert runs, and the CCO-pair bench's reltol of 3e-5 added 61 to the trim
bench. The finished specification adds three convert runs at ss_cold for
the model's agreement (about 87 core-minutes), the block benches and the
model in each convert run (about 36), the model bench at five samples a
corner (at most 45), and the logic, its flow and two faults (about 20),
about 760 core-minutes in all. Run H kept 6.7 cores busy on average, so the
estimate is about 113 minutes of wall time, inside the 120-minute limit and
above the 90 minutes that the finished specification must fit in (pending
item ci_cost). The convert runs at the CI's settings are the cheapest that
converge (the references cost 2.5 and 4.4 times as much); the levers left
are the trim bench's reltol (1e-4 costs 4% more timepoints than 1e-3 but
missed the 5 ps agreement at ss_cold by 0.1 ps in one run) and the
supply-step bench's paired runs. The estimate leaves out what meeting
offset_agreement in CI would take: the loop's zero-input run at the first
reference, about 70 core-minutes in one run, past the convert bench's
60-minute limit.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.8 V analog and digital supplies, one ground |
| IREF | input | 10 µA reference current sunk by the macro |
| EN | input | enable; low holds the rings and clears both PFDs |
| CLK | input | 50 MHz sample clock, rising edge samples |
| START, STOP | input | START 10 to 11 ns after the rising CLK edge, STOP 2 to 19 ns after it; positive tin when STOP follows START |
| TRIM[4:0] | input | CCO trim, reset value 10000; a higher code lowers the output |
| D[8:0] | output | quantizer bits, valid 2 ns after the rising CLK edge; the code is their count of ones |
| OVL | output | overload: the inner PFD slipped and the loop restarts for one sample |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `tdc.spice` |
| layout/ | the Magic script that draws the CCO pair, and the script that plots it |
| benches/ | the sign-off benches (convert, startup, trim, supply_step, edges, inputs, overload, input_range, logic, flow) and their fixtures |
| benches/blocks/ | block benches used while sizing, run with the configurations in dev/ |
| rtl/ | the CODE register and the trim engine in SystemVerilog, with their Icarus benches in rtl/bench/ |
| flow/ | the stock-flow configuration, constraints and per-corner timing script of the logic |
| tdc/ | measurement code of the benches (edges, slips, SRO advance, offset, trim search) and the loop model |
| tests/ | pytest tests of the measurement code, with inputs in tests/cases/ |
| signoff/ | the sign-off configurations (`tdc.toml`, and `cco_pair.toml` for the drawn pair), the locked limits and the pending list |
| doc/ | design review, design notes, plots |
