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
is not built yet. Every figure below comes from CI run E, `.ci/run` on a
clean clone of the commit that drew the pair.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt | ≤ 2 % FS | 1.39 % FS | tt, −7.2 ns | met |
| function | ≤ 2 % FS | 3.98 % FS | ss_cold, +7.2 ns (3.10 % ff_hot, −7.2 ns) | pending |
| function_budget (own) | ≤ 1.0 % FS | 3.98 % FS | ss_cold, +7.2 ns | pending |
| overflow_pfd | 0 slips | 0 | every corner, ±7.2 ns | met |
| overflow_sro | 0 samples | 0 | every corner, ±7.2 ns | met |
| power | ≤ 1 mW | 0.64 mW | tt, +7.2 ns | met |
| startup | ≤ 100 ns | 69.0 ns | ss_cold | met |
| offset_untrimmed | ±1 ns | −0.54 ns | ss_cold, 10 samples | met |
| offset_trimmed | ±50 ps | −30.0 ps | ss_cold, 10 samples | met |
| trim_step | ≤ 80 ps | 91.8 ps | ss_cold, 10 samples | pending |
| supply_step | ≤ 20 ps | 8.5 ps | ss_cold, 10 samples | met |
| half_tail_match (own) | ≤ 1.0 % | 4.45 % | ss_cold, 10 samples | pending |
| offset_agreement (own) | ≤ 25 ps | 32.6 ps | tt | pending |
| input_range (own) | ≤ 100 ps | 20.0 ns | ss_cold (221 ps tt, 205 ps ff_hot) | pending |
| recovery (own) | ≤ 2 samples | 3 samples | tt, after the overload | pending |
| pair_match (cco_pair.toml) | ±200 kHz | 33.8 kHz | tt | met |
| model_agreement, inl, sndr, loop_stability | | | | the model is not built |
| logic_bench, logic_reset, flow_routing, slack_slow, slack_fast | | | | the logic is not built |

Most of the missed rows come from drawing the pair. With the schematic pair (CI run C,
the previous SRO) the worst transfer error was 0.90% FS and the input range
7.9 ps. On the drawn pair each input pulse delivers a charge of its own
through the tail nodes TCA and TCB (about 58 fF of wiring each) and the
switch drive lines, which moves the ±7.2 ns points by up to 4% FS, and the
input lines load the input PFD with about 60 fF, which costs the input
range. With the earlier SRO restorers the drawn pair gave the same error at
ss_cold, +7.2 ns (4.23% FS, `signoff sim`), and with the schematic pair the
new SRO gave 0.17% FS at ff_hot, −7.2 ns, so the SRO change is not the
cause. The supply step is read against a run without the step on the same
mismatch sample, which removed the reading floor that failed the row before.

At tin = 0 the loop reads 49.6 ps at tt (mean code 4.5078, corrected by the
first integrator's phase at both ends of the window) and the CCO-pair bench
82.1 ps at the same trim code. The pair bench now runs at a 70 ps step
ceiling and the converter at 200 ps; on the schematic the ceiling alone
moved the pair's zero-input reading by about 54 ps, so part of the 32.6 ps
may be numerical; this was not checked in the loop. The offset agreement is run at tt only, because its
zero-input converter runs at ss_cold and ff_hot come with the model's
agreement points.

Open rows and parts not yet built are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run. Until the model
exists, the convert bench does not simulate the six points (−3.6, 0 and
+3.6 ns at ss_cold and ff_hot) that only the model's agreement row reads;
those runs stop with that reason, and the row stays pending.

### Block budgets

The plan's first-cut budgets against what the blocks reach, from the block
benches under `benches/blocks/` (schematic, no mismatch, dev configurations
in `dev/`), on the second circuit.

| Quantity | Plan | Reached | Bench |
|---|---|---|---|
| CCO centre frequency | 65 MHz | 64.86 / 64.85 MHz (P / N) at tt | cco_tune |
| CCO centre shift from tt | within 5% of the SRO's | +11.0% ss_cold, −7.9% ff_hot (SRO +7.6%, −9.2%) | cco_tune, sro_tune |
| K1 = kv1·I_DAC | 2.0 MHz | 1.89 (tt), 2.18 (ss_cold), 1.74 MHz (ff_hot) | cco_tune |
| kv1·ΔI | 16 MHz | 15.18 (tt), 17.47 (ss_cold), 13.98 MHz (ff_hot) | cco_tune |
| Ring node voltage | at most 1.17 V at ss_cold | 1.00 V tt, 1.06 V ss_cold, 0.94 V ff_hot | cco_tune |
| CCO pair supply current | about 130 µA | 137.6 µA at tt | cco_tune |
| Bias settling after EN | within the discarded samples | every line within 0.7 mV by 85 ns at ss_cold | bias_settle |
| SRO centre | 62.5 MHz, within 15% | 62.85 (tt), 67.63 (ss_cold), 57.11 MHz (ff_hot) | sro_tune |
| SRO gain with loop pulses | about 26 MHz | 22.1 MHz small-signal at tt; sides within 5.2% small-signal, 10.4% at 0.4 cycle | sro_pulse |
| SRO gain held | about 26 MHz | UP 22.85, DN 27.59 MHz at tt (sides 19% apart) | sro_tune |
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
specification's ranges (`make crossed`, schematic, no mismatch): ss at
−40 °C and 1.62 V (the locked ss_cold), ff at 85 °C and 1.62 V, ss at 85 °C
and 1.98 V, and ff and ss devices at 27 °C and 1.8 V with the other side's
R and C. One block failed. With DN held at ss, 85 °C, 1.98 V the SRO's level
restorers stopped toggling, and longer restorer loads mended it (33.3 MHz
held DN there). On the second circuit the CCO pair runs at 58.5 to 64.7 MHz
with its ring node at 0.93 to 1.05 V, the bias units give 2.16 to 2.28 µA,
the SRO centre stays within 57.2 to 62.7 MHz, and the PFD, quantizer and
control benches work at every crossing (quantizer CLK to D at most 1.47 ns).
The quant_sro and input_range benches at the crossings were run on the
first circuit's SRO, CCO pair and bias only.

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
| Trim units | a 9 × 5 array, point symmetric, bit 0 at the centre, six diode units and one dummy pair |
| Steering switches | one row, mirror image about the axis: each input's two local inverters at a row end, its two switches, and between the switch pairs the two half-tail cascodes, so that the tail nodes and switch gates stay local; UP_IN and DN_IN have their spines just beyond the row ends and keep two empty tracks on each side |
| Taps | every device in a tap ring, rings of one body net merged along a row, one VSS; a group right of the axis has its body tab on its right end, so that mirrored rows are mirror images in their taps too |

`signoff/cco_pair.toml` (kind analog) holds the pair's DRC, LVS and one row
of its own on the block alone, pair_match (fP − fN at zero input and trim
code 16, from bench bias diodes, within 200 kHz). The models configuration
`signoff/tdc.toml` simulates the pair's extracted netlist (capacitance
only) in every bench that uses it. The rings are mirrored, not common
centroid: a cross-quad drawing ran the rings a third slower through its
long node wiring (see the design notes). Drawn and extracted, the pair
alone runs at 52.0 MHz (tt), 55.8 MHz (ss_cold) and 49.1 MHz (ff_hot),
with fP − fN of 33.8, 32.4 and 22.7 kHz (cco_match, CI run E), against
68.2 MHz on its schematic at tt (`signoff sim --schematic`), because Magic
gives each ring node about 14 fF of wiring and device-level coupling. The
extraction holds 3.59 pF of wiring in all.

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
side's R and C), outside CI. `make layout` draws the CCO pair (it is part of
`make build`), and `$PYTHON_EXE layout/plot_layout.py` redraws its plot.

### CI time

CI is long, well above the 30-minute aim. `.ci/run` prints its wall time and
the CPU time of every simulation and script that it ran. CI run E, on a
clean clone with an empty HOME on this 8-core machine, took 4,905 s of wall
time (82 minutes) and 28,739 s of CPU (478 minutes), with the drawn pair's
own configuration (DRC, LVS, extraction, three cco_match runs and the layout
fault) taking under two minutes of it. The nine convert runs take 30 to 36
minutes of one core each, about 300 of the 478 minutes. The CCO-pair bench
now runs at a 70 ps step ceiling and the supply-step deck twice a sample,
which the inverter output loads, the startup deck at the convert step and
the trim search on predicted offsets more than paid for. Against the first
circuit's total, estimated at about 630 CPU-minutes from its per-run times,
this is 24% less, not the 40% aimed at. A looser reltol (3e-3) saved 16% of
a convert run but moved the mean code at ±3.6 ns by 10 and 11 counts, so it
was not taken.

The model's additions (six more convert points, five model samples a
corner, the logic and its flow, two more faults) would add about 265
CPU-minutes, for about 740 CPU-minutes and some 110 minutes of wall time on
this machine. That is above half of the two hours that CI allows, and the
pending item ci_cost stands until the convert runs are cheaper.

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
| benches/ | the sign-off benches (convert, startup, trim, supply_step, edges) and their fixtures |
| benches/blocks/ | block benches used while sizing, run with the configurations in dev/ |
| tdc/ | measurement code of the benches (edges, slips, SRO advance, offset, trim search) |
| tests/ | pytest tests of the measurement code, with inputs in tests/cases/ |
| signoff/ | the sign-off configurations (`tdc.toml`, and `cco_pair.toml` for the drawn pair), the locked limits and the pending list |
| doc/ | design review, design notes, plots |
