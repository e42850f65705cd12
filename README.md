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
 IREF ─► bias ─► VBP, VBPC, VBN, VBNC            control: EN retiming, clears, OVL
```

The mean code follows n̄ = 4.5 + 1.6 · tin / 8 ns, and a time is read back as
t̂ = (n̄ − 4.5) / 1.6 × 8 ns. Full scale is the 16 ns span from −8 to +8 ns.

## Results

The whole converter converts on transistors at all three corners. The
figures below are simulated on the schematics of every block, with the kit
cells taken from the kit's extracted layout (parasitics "c"). No layout exists
yet, so no figure is from an extracted layout, and none is from the model,
which is not built yet.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| function_tt | ≤ 2 % FS | 0.53 % FS | tt, +3.6 ns | CI run A | met |
| function | ≤ 2 % FS | 1.88 % FS | ss_cold, −7.2 ns | CI run A | met |
| overflow_pfd | 0 slips | 0 | every corner, ±7.2 ns | CI run A | met |
| overflow_sro | 0 samples | 0 | every corner, ±7.2 ns | CI run A | met |
| power | ≤ 1 mW | 0.58 mW | tt | CI run A | met |
| startup | ≤ 100 ns | 56.4 ns | ff_hot | CI run A | met |
| offset_untrimmed | ±1 ns | 0.54 ns | ss_cold, 10 samples | trim bench, ss_cold | met there |
| offset_trimmed | ±50 ps | 19.6 ps | ss_cold, 10 samples | trim bench, ss_cold | met there |
| trim_step | ≤ 80 ps | 87.4 ps | ss_cold, 10 samples | trim bench, ss_cold | pending |
| supply_step | ≤ 20 ps | 63.8 ps | ss_cold, 10 samples | supply_step, each corner | pending |
| half_tail_match (own) | ≤ 1.0 % | 1.70 % | ss_cold, 10 samples | trim bench, ss_cold | pending |
| input_range (own) | ≤ 100 ps | 9.2 ps | ss_cold | input_range, ss_cold | met there |
| recovery (own) | ≤ 2 samples | 61 samples | tt | edges, 138-sample timeline | pending |
| model_agreement, inl, sndr, loop_stability | | | | | the model is not built |
| logic_bench, logic_reset, flow_routing, slack_slow, slack_fast | | | | | the logic is not built |

CI run A is `.ci/run` on a clean clone of the commit that added the pending
rows for supply_step, trim_step and half_tail_match; its convert runs give
every convert figure above. The trim, supply-step, input-range and edges
figures come from `signoff sim` runs of the same benches at the corner named,
made while the design was closed out, with the trim bench stepping at 50 ps;
"met there" means that corner only was run outside CI. The recovery figure is from the shorter edges timeline that
the project now uses; the earlier 176-sample timeline read 1 sample.

Open rows and parts not yet built are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run. Until the model
exists, the convert bench does not simulate the six points (−3.6, 0 and
+3.6 ns at ss_cold and ff_hot) that only the model's agreement row reads;
those runs stop with that reason, and the row stays pending.

### Block budgets at typical

The plan's first-cut budgets against what the blocks reach, from the block
benches under `benches/blocks/` (schematic, dev configurations in `dev/`).

| Quantity | Plan | Reached | Bench, corner |
|---|---|---|---|
| CCO centre frequency | 65 MHz | 68.0 / 67.9 MHz (P / N) | cco_tune, tt |
| CCO centre at ss_cold | within 15% | 83.8 MHz (+23% on tt) | cco_tune, ss_cold (ff_hot not rerun since the ring was resized) |
| K1 = kv1·I_DAC | 2.0 MHz | 1.81 MHz | cco_tune, tt |
| kv1·ΔI | 16 MHz | 14.5 MHz | cco_tune, tt |
| Ring node voltage | at most 1.17 V at ss_cold | 1.02 V at tt, 1.11 V at ss_cold | cco_tune |
| CCO pair supply current | about 130 µA | 131 µA | cco_tune, tt |
| SRO centre | 62.5 MHz, within 15% | 62.8 MHz; 67.6 (ss_cold), 57.0 (ff_hot) | sro_tune |
| SRO gain ΔF2 | about 26 MHz | 26.8 MHz (UP side 22.9, DN side 30.7) | sro_tune, tt |
| Loop gain 36·K1·ΔF2·Ts² | 0.75 | 0.70 | from the two rows above |
| Excess delay, CLK to D | at most 2 ns at ss_cold | 0.79 ns at tt, 1.32 ns at ss_cold | quant_pattern |
| Untrimmed offset, nominal | σ at most 0.28 ns | 0.059 ns (tt), 0.117 ns (ss_cold), −0.017 ns (ff_hot) | trim, no mismatch |
| Trim LSB step | 60 ps | about 50 ps at tt, largest step 45.7 ps (tt) and 70.7 ps (ss_cold) | trim, no mismatch |
| Power | about 0.5 mW | 0.58 mW | convert, tt, +3.6 ns |

Two budgets are missed. At ss_cold the CCOs run 23% faster than at tt while
the SRO runs 7.5% faster, against the plan's 5% tracking. The loop still
converts there without a slip (convert at ±7.2 ns), but the margin to a slip
has not been measured. The SRO's tuning is also asymmetric (22.9 MHz up,
30.7 MHz down).

## Set-up

The project needs `signoff`, the sign-off command installed on the `chip`
machines, together with ngspice, Magic and netgen and the SKY130A kit under
`$PDK_ROOT`. Only a run that ends in `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list.

```
make convert            # whole converter on transistors at typical, tin = 3.6 ns
make test               # pytest, then signoff run signoff/tdc.toml
```

`make convert TIN=-7.2n` picks another input. `.ci/run` installs the Python
packages in `requirements.txt` and calls `make test`.

CI is long, well above the 30-minute aim. One convert run is 3.2 µs of the
whole converter and took 31 to 36 minutes of one core in CI run A (the
slowest was ff_hot at +7.2 ns, 35.6 minutes). CI run A, with all 15 convert runs, did not
finish within the two hours that CI allows. CI now leaves out the six convert
points that only the model's agreement row reads, runs the shorter edges
timeline and steps the trim bench at 100 ps, for an estimated 90 to 100
minutes on 8 cores; that estimate is from the run times above, not from a
finished run.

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
| benches/ | the sign-off benches (convert, startup, trim, supply_step, edges) and their fixtures |
| benches/blocks/ | block benches used while sizing, run with the configurations in dev/ |
| tdc/ | measurement code of the benches (edges, slips, SRO advance, offset, trim search) |
| tests/ | pytest tests of the measurement code, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
