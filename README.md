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
is not built yet. Every figure below comes from CI run F, `.ci/run` on a
clean clone of the commit that mirrored the rings' taps.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt | ≤ 2 % FS | 0.57 % FS | tt, −7.2 ns | met |
| function | ≤ 2 % FS | 1.05 % FS | ss_cold, +7.2 ns | met |
| function_budget (own) | ≤ 1.0 % FS | 1.05 % FS | ss_cold, +7.2 ns | pending |
| overflow_pfd | 0 slips | 0 | every corner, ±7.2 ns | met |
| overflow_sro | 0 samples | 0 | every corner, ±7.2 ns | met |
| power | ≤ 1 mW | 0.64 mW | tt, +7.2 ns | met |
| startup | ≤ 100 ns | 68.9 ns | ss_cold | met |
| offset_untrimmed | ±1 ns | −0.24 ns | ss_cold, 10 samples | met |
| offset_trimmed | ±50 ps | −23.5 ps | ff_hot, 10 samples | met |
| trim_step | ≤ 80 ps | 68.9 ps | ff_hot, 10 samples | met |
| supply_step | ≤ 20 ps | 5.1 ps | ss_cold, 10 samples | met |
| half_tail_match (own) | ≤ 1.0 % | 1.58 % | ss_cold, 10 samples (5 of 30 above 1%) | pending |
| offset_agreement (own) | ≤ 25 ps | 6.4 ps | tt | met |
| input_range (own) | ≤ 100 ps | 48.9 ps | ss_cold | met |
| recovery (own) | ≤ 2 samples | 2 samples | tt, after the overload | met |
| pair_match (cco_pair.toml) | ±200 kHz | −19.1 kHz | ss_cold | met |
| model_agreement, inl, sndr, loop_stability | | | | the model is not built |
| logic_bench, logic_reset, flow_routing, slack_slow, slack_fast | | | | the logic is not built |

Drawing the pair first cost the transfer up to 4% FS (CI run E). Two
layout faults caused it, both now mended (see the design notes). The input
steering lost a fixed part of every pulse: its switches conduct only near
the top of the gate swing, and the drawn input lines gave them slow edges
(about 0.7 ns lost a pulse at tt, 2.3 ns at ss_cold, which also lost whole
pulses at the input range's edge), and an input line ran beside a half-tail
source. Each input now has two local inverters beside its switches, the
tail cascodes stand between the switches, and the input lines are short
and kept clear of other tracks. The two rings were also not quite mirror
images, through their body taps, which ran CCO_P 0.06% fast and gave the
pair +75 ps of offset at tt; with mirrored taps it reads 2.7 ps, against
7.2 ps on the schematic (development bench `dev/pair.toml`, `signoff sim`).

At tin = 0 the loop reads −3.7 ps at tt (corrected by the first
integrator's phase at both ends of the window) and the CCO-pair bench
+2.7 ps at the same trim code. The offset agreement is run at tt only,
because its zero-input converter runs at ss_cold and ff_hot come with the
model's agreement points. At ss_cold both ends of the transfer read low,
by about 75 ps more than the CCO-pair bench's offset there; at a 100 ps step
ceiling in place of the convert bench's 200 ps, +7.2 ns at ss_cold reads
0.57% FS instead of 1.05% (`signoff sim` of a copy of the bench), so most of
the function_budget miss is numerical.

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
with fP − fN between −12.6 and −19.1 kHz (cco_match, CI run F), against
68.2 MHz on its schematic at tt (`signoff sim --schematic`), because Magic
gives each ring node about 14 fF of wiring and device-level coupling. The
extraction holds 3.51 pF of wiring in all, and the block 71,168 µm².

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
the CPU time of every simulation and script that it ran. CI run F, on a
clean clone with an empty HOME on this 8-core machine, took 5,686 s of wall
time (95 minutes) and 32,255 s of CPU (537 minutes), with the drawn pair's
own configuration (DRC, LVS, extraction, three cco_match runs and the layout
fault) taking under two minutes of it; one development convert run shared
the machine for its first 36 minutes, and CI run E, the run before, took
82 minutes and 478 CPU-minutes. The nine convert runs take 30 to 36
minutes of one core each, about 300 of the CPU-minutes. The CCO-pair bench
now runs at a 70 ps step ceiling and the supply-step deck twice a sample,
which the inverter output loads, the startup deck at the convert step and
the trim search on predicted offsets more than paid for. Against the first
circuit's total, estimated at about 630 CPU-minutes from its per-run times,
this is 15% less (24% in CI run E), not the 40% aimed at. A looser reltol (3e-3) saved 16% of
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
