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

RESULTS_TABLE

Open rows and parts not yet built are listed, with their reasons, in
`signoff/pending`, which CI prints at the end of every run.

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
