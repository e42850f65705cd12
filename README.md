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

The whole converter converts on transistors at all three corners, and the
loop model runs on block figures measured on transistors at the same corner
and mismatch sample. The CCO pair is simulated from its drawn layout
(Magic's extraction, capacitance only), every other block from its
schematic, and the kit cells from the kit's extracted layout (parasitics
"c"). Every figure below comes from CI run M, `.ci/run` on a clean clone of
commit 46255a7 with an empty HOME, which ended in SIGNOFF OPEN with every
failing row on the pending list and caught all four planted faults. The
datasheet (doc/datasheet.rst) gives the results with their sources, the
main curves and the tester procedure, and doc/verification.rst the
convergence of the settings, the model bench's settings, the crossed
corners, the reference-current range and the cost of CI.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | ≤ 2 % FS | 1.05 % FS | tt, +7.2 ns | transistors | met |
| function | ≤ 2 % FS | 1.54 % FS | ff_hot, −7.2 ns | transistors | met |
| function_budget (own) | ≤ 1.0 % FS | 1.54 % FS | ff_hot, −7.2 ns (ss_cold −7.2 ns 1.14 %, tt +7.2 ns 1.05 %) | transistors | pending |
| overflow_pfd | 0 slips | 0 | every corner, ±7.2 ns | transistors | met |
| overflow_sro | 0 samples | 0 | every corner, ±7.2 ns | transistors | met |
| power | ≤ 1 mW | 0.63 mW | tt, +7.2 ns | transistors | met |
| startup | ≤ 100 ns | 60.4 ns | ss_cold | transistors | met |
| model_agreement | ≤ 2 % FS | 1.46 % FS | ss_cold, −7.2 ns (tt at most 0.49 %) | model against transistors | met |
| inl | ≤ 0.5 % FS | 0.222 % FS | ss_cold, sample 3 | model | met |
| sndr | ≥ 48 dB | 51.95 dB | ss_cold, sample 3 | model | met |
| loop_stability | ≤ 0.9 | 0.798 | ss_cold | model | met |
| noise (stretch) | ≤ 20 ps rms | 4.23 ps rms | ff_hot | model, .noise estimate of the centre sources and DAC cells | met |
| ripple_spur (stretch) | ≤ −50 dBFS | −58.9 dBFS | ss_cold | model | met |
| offset_untrimmed | ±1 ns | 0.539 ns | ff_hot, sample 5 | extracted pair bench | met |
| offset_trimmed | ±50 ps | −27.3 ps | tt, sample 7 | extracted pair bench | met |
| trim_step | ≤ 80 ps | 58.7 ps | ff_hot, sample 8 | extracted pair bench | met |
| supply_step, 100 mV on VDDD | ≤ 20 ps | 133.7 ps | ss_cold, sample 1 (tt 31.1 ps, ff_hot −41.6 ps; 18 of 30 samples above on either rail) | extracted pair bench | pending |
| supply_step, 100 mV on VDDA | ≤ 20 ps | −51.7 ps | ss_cold, sample 7 (tt −15.5 ps, ff_hot −16.1 ps) | extracted pair bench | pending |
| half_tail_match (own) | ≤ 1.0 % | 1.08 % | ss_cold, sample 3 (2 of 30 above) | extracted pair bench | pending |
| offset_agreement (own) | ≤ 25 ps | 46.8 ps | tt | transistors | pending |
| ring_frequency (own) | ≥ 5 MHz from k·fs | 13.0 MHz | ff_hot, +7.2 ns | transistors | met |
| input_range (own) | ≤ 100 ps | 48.8 ps | ss_cold | schematic | met |
| recovery, recovery_input, recovery_supply (own) | ≤ 2 samples | 0, 1, 0 samples | tt | transistors | met |
| pair_match (cco_pair.toml) | ±200 kHz | −30.0 kHz | tt | extracted pair | met |
| logic_bench, logic_reset | 0 | 0 | Icarus | RTL | met |
| flow_routing | 0 violations | 0 | stock flow, sky130hd | routed block | met |
| slack_slow, slack_fast | ≥ 0 ns | 0.728 ns, 0.121 ns (hold) | ss 100 °C 1.60 V, ff −40 °C 1.95 V, 5% derate | routed block | met |

The model's rows hold at every corner and at the lock's five samples a
corner. The worst sample (ss_cold, sample 3) has the largest half-tail
mismatch of the model's samples: its pulsed UP and DN slopes differ by 1.1%,
which bends the transfer at zero and sets both its INL and its SNDR. Under
the ring curves' read error the SNDR of every run stays within a 0.94 dB
spread (51.66 to 52.32 dB at the worst sample). At tt the model reads the
transistors' mean codes within 0.49% FS at all five inputs. At ss_cold it
reads 0.7 to 1.5% FS farther from mid-scale than the transistors at every
nonzero input, a gain about 1.5% higher than the circuit's, although its
half-tails are the pulsed ones; what it still leaves out is not found yet
(the DAC cells' switched charge is the next suspect).

Four rows stay open, each with its attempts in `signoff/pending`:
function_budget (the circuit's transfer gain, about 1.2% low at tt),
half_tail_match, offset_agreement (the loop's zero-input reading
converges least of all its figures) and supply_step. A 100 mV step on
VDDD moves the offset by +23.2 ps at tt, +81.2 ps at ss_cold and −30.0 ps
at ff_hot with nominal devices (−4.3, +12.4 and −6.2 ps on VDDA; the
supply_step deck run alone at each corner, outside CI), because
the DAC drivers switch each cell's two switches at instants that follow
VDDD and, at ss_cold, the trim inverters on the pair's VDDD pin kick the
rings; under mismatch both rails miss at ss_cold. `signoff/pending` also
lists the parts not built yet and the cost of CI. CI run M took 6,498 s of
wall time (108 minutes) and 771 CPU-minutes on this 8-core machine, a slow
one of its kind; its runs summed 775 core-minutes (convert 338 for 12
runs, trim 141, model 124 for 21, supply_step 108, the three pin-event
benches 43, the rest 22), and its convert runs took 28.1 on average, so
the CI cost 27.6 convert runs' worth against the 22 allowed. Block decks
that several runs simulate on the same circuit run once (tdc/deckcache.py).
doc/verification.rst (CI time) gives the table, what was cut and why the
rest stays.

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

The model bench (benches/model.py) measures the block figures on
transistors at the corner and mismatch sample, one block bench a module in
tdc/blocks/, and then runs the model. Two of its inputs set INL and SNDR
at the worst corner, so both are read the way the loop sees them:

- Each half-tail is the line that the CCO-pair bench reads with UP_IN or
  DN_IN pulsed once a sample at 8 and 4 ns against a run with no pulse, its
  slope and its intercept, not a held current. The model moves the current
  that gives the measured slope while a pulse is high and adds the
  intercept's charge at each pulse, so a difference between the two slopes
  bends the transfer at zero as it does on transistors.
- Each ring's curve is eight points, six of them within ±9 µA of the
  ring's zero-input current, read within 5.5 kHz of a 20 ps reference and
  stated as 6 kHz. The model follows a least-squares polynomial through
  them, the lowest degree whose residual stays inside that error, and the
  bench prints INL and SNDR over 20 draws of every point within it.

A model bench run costs about 4 CPU-minutes on this machine, most of it in
the CCO-pair transients. The noise figure is a .noise estimate of the
centre sources and DAC cells, not of the rings' own devices, and says so.
On the ideal parameter set (tests/cases/loop_ideal.json: linear
1 MHz/µA rings at 65 MHz, ΔI = 16 µA, 2 µA cells, an SRO at 62.5 MHz with
a 26 MHz gain, 1 ns CLK-to-D, no lags or noise) the model gives an INL of
0.018% FS, an SNDR of 65.0 dB and a pole radius of 0.641 (0.636
simulated).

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
| d[8:0] | input | the macro's D[8:0], which change after each rising clk edge and are taken on the next one |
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
make convert            # whole converter and the loop model at typical, tin = 3.6 ns, figures only
make test               # pytest, then signoff run on signoff/cco_pair.toml and signoff/tdc.toml
```

`make convert` runs one convert bench (about 19 CPU-minutes here) and
prints its figures, the model's agreement among them; it judges no row,
because the offset agreement is read only at tin = 0 and the other rows
only at their own inputs. `make convert TIN=-7.2n` picks another input.
`make model` is the quick look at the model: the model bench at tt on the
nominal circuit and two mismatch samples (three runs of about 4
CPU-minutes, side by side), with the model's rows judged on those runs.
`.ci/run` installs the Python packages in `requirements.txt` and calls
`make test`.

Outside CI, `make crossed` runs the block benches at the crossed corners,
`make converge` the convert bench's convergence table, `make iref` the
reference-current range and `make offset-corners` the zero-input agreement
at ss_cold, each recorded in doc/verification.rst. `signoff sim
dev/curve.toml curve --corner tt --samples 0` reads the ring curves at the
model bench's settings against its 20 ps reference, and `signoff sim
dev/converge_trim.toml trim_fine` runs the trim bench's reference. `make
layout` draws the CCO pair (part of `make build`), and `$PYTHON_EXE
layout/plot_layout.py` redraws its plot. `python3 doc/plot_datasheet.py
--run build/signoff/tdc` redraws the datasheet's other plots from a
sign-off run (it needs matplotlib, which CI does not install).

## Ports

| Port | Direction | Function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.8 V analog and digital supplies, one ground |
| IREF | input | 10 µA reference current sunk by the macro |
| EN | input | enable; low holds the rings and clears both PFDs |
| CLK | input | 50 MHz sample clock, rising edge samples |
| START, STOP | input | START 10 to 11 ns after the rising CLK edge, STOP 2 to 19 ns after it; positive tin when STOP follows START |
| TRIM[4:0] | input | CCO trim, reset value 10000; a higher code lowers the output |
| D[8:0] | output | quantizer bits, which change after each rising CLK edge and are taken on the next one; the code is their count of ones |
| OVL | output | overload: the inner PFD slipped and the loop restarts for one sample |

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level `tdc.spice` |
| layout/ | the Magic script that draws the CCO pair, and the script that plots it |
| benches/ | the sign-off benches (convert, startup, trim, supply_step, model, edges, inputs, overload, input_range, logic, flow) and their fixtures |
| benches/blocks/ | block benches used while sizing, run with the configurations in dev/ |
| rtl/ | the CODE register and the trim engine in SystemVerilog, with their Icarus benches in rtl/bench/ |
| flow/ | the stock-flow configuration, constraints and per-corner timing script of the logic |
| tdc/ | measurement code of the benches (edges, slips, SRO advance, offset, trim search), the loop model, the keeper of block-deck results that runs of one circuit share (deckcache.py), and in tdc/blocks/ the model bench's block benches, one module a block |
| tests/ | pytest tests of the measurement code, with inputs in tests/cases/ |
| signoff/ | the sign-off configurations (`tdc.toml`, and `cco_pair.toml` for the drawn pair), the locked limits and the pending list |
| doc/ | datasheet, verification, design review, design notes, plots |
