punctualtdc datasheet
=====================

punctualtdc is a second-order delta-sigma time-to-digital converter hard
macro on SKY130 for an indirect time-of-flight depth sensor. It converts the
interval from a START edge to a STOP edge, repeated at fs = 50 MHz, over
±8 ns into one code of ten levels a sample. The mean code follows the
interval as n̄ = 4.5 + 1.6·tin/8 ns, and its error is shaped to second
order, so a 500 kHz filter after the macro resolves tens of picoseconds.

The first integrator is a pair of 9-stage current-starved ring CCOs that a
tri-state PFD steers between high and low currents. A second PFD turns
their phase difference into UP/DN pulses into a 9-stage switched ring
oscillator (SRO), whose phases two ranks of flip-flops sample and XOR gates
difference. The nine XOR outputs drive a cascoded NMOS current-steering DAC
back into the CCO pair, which gives data-weighted averaging of the DAC
cells without any logic. A 5-bit current DAC trims the CCO pair's offset,
and a digital trim engine finds its code with START and STOP tied. Every
device is a 1.8 V device, and the PFDs, samplers and XORs are
sky130_fd_sc_hd cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDDA, VDDD, VSS
     - supply
     - 1.8 V analog and digital supplies, one ground
   * - IREF
     - input
     - 10 µA reference current sunk by the macro
   * - EN
     - input
     - enable; low holds the rings and clears both PFDs
   * - CLK
     - input
     - 50 MHz sample clock, rising edge samples
   * - START, STOP
     - input
     - START 10 to 11 ns after the rising CLK edge, STOP 2 to 19 ns after
       it; tin is positive when STOP follows START
   * - TRIM[4:0]
     - input
     - CCO trim, reset value 10000; a higher code lowers the output
   * - D[8:0]
     - output
     - quantizer bits; they change after each rising CLK edge and are
       taken on the next one, as the trim engine's code register takes
       them; the code is their count of ones
   * - OVL
     - output
     - overload: the inner PFD slipped and the loop restarts for one sample

The trim engine is delivered as RTL (rtl/tdc_logic.sv) for the SoC's own
digital flow:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the macro's CLK
   * - reset_n
     - input
     - asynchronous reset, active low; sets trim to 10000 and clears done
   * - start
     - input
     - a rising edge, synchronous to clk, starts a search while the engine
       is idle
   * - d[8:0]
     - input
     - the macro's D[8:0]
   * - code[3:0]
     - output
     - ones count of d, registered on the rising clk edge
   * - trim[4:0]
     - output
     - to the macro's TRIM[4:0]
   * - done
     - output
     - high from the end of a search until the next start

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDDA, VDDD
     - 1.62 to 1.98 V
   * - Temperature
     - −40 to 85 °C
   * - IREF
     - 10 µA sunk at the pin. 9 µA (ff_hot, +7.2 ns) and 11 µA (ss_cold,
       −7.2 ns) each lost lock in one of four runs, so no wider range is
       given.
   * - CLK
     - 50 MHz
   * - Input range
     - ±8 ns full scale; the transfer rows hold ±7.2 ns

Results
-------

Every figure below comes from CI run M, `.ci/run` on a clean clone of
commit 46255a7. The CCO pair runs from its drawn layout (Magic's
extraction, capacitance only), every other block from its schematic, and
the kit cells from the kit's extracted layout; "transistors" below means
this netlist. The trim, supply-step and half-tail rows run the extracted
CCO pair with the schematic DAC and bias (the supply-step row also with
the input PFD and the DAC's drivers on VDDD) under mismatch (10 samples a
corner). The model's rows run the loop model on block figures that the
model bench measures on the same netlist at the corner and mismatch sample
(5 samples a corner for inl and sndr, nominal for the others), and the
model's agreement compares the model with the convert bench at its own
corner and input. The logic rows are Icarus runs of the RTL and the flow's
routed block timed one corner at a time.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
     - Status
   * - function_tt
     - ≤ 2% FS
     - 1.05% FS
     - tt, +7.2 ns
     - transistors
     - met
   * - function
     - ≤ 2% FS
     - 1.54% FS
     - ff_hot, −7.2 ns
     - transistors
     - met
   * - function_budget
     - ≤ 1.0% FS
     - 1.54% FS
     - ff_hot, −7.2 ns
     - transistors
     - missed
   * - overflow_pfd, overflow_sro
     - 0
     - 0
     - every corner, ±7.2 ns
     - transistors
     - met
   * - power
     - ≤ 1 mW
     - 0.63 mW
     - tt
     - transistors
     - met
   * - startup
     - ≤ 100 ns
     - 60.4 ns
     - ss_cold
     - transistors
     - met
   * - model_agreement
     - ≤ 2% FS
     - 1.46% FS
     - ss_cold, −7.2 ns
     - model against transistors
     - met
   * - inl
     - ≤ 0.5% FS
     - 0.222% FS
     - ss_cold, sample 3
     - model
     - met
   * - sndr
     - ≥ 48 dB
     - 51.95 dB (51.66 to 52.32 dB under the curves' read error)
     - ss_cold, sample 3
     - model
     - met
   * - loop_stability
     - ≤ 0.9
     - 0.798
     - ss_cold
     - model
     - met
   * - noise (stretch)
     - ≤ 20 ps rms
     - 4.23 ps rms
     - ff_hot
     - model, .noise estimate of the centre sources and DAC cells
     - met
   * - ripple_spur (stretch)
     - ≤ −50 dBFS
     - −58.9 dBFS
     - ss_cold
     - model
     - met
   * - offset_untrimmed
     - ±1 ns
     - 0.54 ns
     - ff_hot, sample 5
     - extracted pair bench
     - met
   * - offset_trimmed
     - ±50 ps
     - −27.3 ps
     - tt, sample 7
     - extracted pair bench
     - met
   * - trim_step
     - ≤ 80 ps
     - 58.7 ps
     - ff_hot, sample 8
     - extracted pair bench
     - met
   * - supply_step, 100 mV on VDDD
     - ≤ 20 ps
     - 133.7 ps
     - ss_cold, sample 1 (tt 31.1 ps, ff_hot −41.6 ps)
     - extracted pair bench
     - missed
   * - supply_step, 100 mV on VDDA
     - ≤ 20 ps
     - −51.7 ps
     - ss_cold, sample 7 (tt −15.5 ps, ff_hot −16.1 ps)
     - extracted pair bench
     - missed
   * - half_tail_match
     - ≤ 1.0%
     - 1.08%
     - ss_cold, sample 3 (2 of 30 above)
     - extracted pair bench
     - missed
   * - offset_agreement
     - ≤ 25 ps
     - 46.8 ps
     - tt
     - transistors
     - missed
   * - ring_frequency
     - ≥ 5 MHz from k·fs
     - 13.0 MHz
     - ff_hot, +7.2 ns
     - transistors
     - met
   * - input_range
     - ≤ 100 ps
     - 48.8 ps
     - ss_cold
     - schematic
     - met
   * - recovery, recovery_input, recovery_supply
     - ≤ 2 samples
     - 1 sample
     - tt
     - transistors
     - met
   * - logic_bench, logic_reset
     - 0
     - 0
     - none
     - RTL, Icarus
     - met
   * - flow_routing
     - 0 violations
     - 0
     - none
     - routed block, stock flow
     - met
   * - slack_slow, slack_fast
     - ≥ 0 ns
     - 0.728 ns, 0.121 ns (hold)
     - ss 100 °C 1.60 V, ff −40 °C 1.95 V, 5% derate
     - routed block, the flow's extraction
     - met

The missed rows and what was tried are listed in signoff/pending and the
design notes.

Curves
------

.. figure:: plots/transfer_error.png

   Transfer error against the input, the mean code over 128 samples read
   back as a time (CI run K, transistors). The dashed lines are the
   function row's ±2% FS, the dotted ones the budget's ±1%.

.. figure:: plots/trim.png

   Trim bit weights and the trimmed offset of each mismatch sample at the
   code that the engine's search picks (CI run K, extracted pair bench).
   The dashed lines are the ±50 ps of offset_trimmed.

.. figure:: plots/model_spectrum.png

   The model's output spectrum for a 7.2 ns sinusoid at fs/2110 at the worst
   corner and sample (model on the block figures of CI run K, ss_cold,
   sample 3, noise seed 0). The dashed line is the edge of the 500 kHz
   band.

.. figure:: plots/model_inl.png

   The model's INL on the same block figures: the 500 kHz filtered output
   of a slow ramp over ±8 ns against its least-squares line. The kink at
   zero is the 1.1% difference between this sample's two half-tail slopes.
   The dashed lines are the inl row's ±0.5% FS.

.. figure:: plots/cco_pair_layout.png

   The drawn CCO pair with its trim DAC.

The plots are written by ``python3 doc/plot_datasheet.py --run
build/signoff/tdc`` from a sign-off run (matplotlib, which CI does not
need), and the layout plot by ``$PYTHON_EXE layout/plot_layout.py``.

Tester procedure
----------------

1. Power VDDA and VDDD, feed IREF with 10 µA and hold the trim engine in
   reset (reset_n low), which sets TRIM to 10000. Keep EN low until the
   bias has settled. This takes microseconds after the supplies come up,
   because the CCO pair's centre-source gate line charges from a current
   of a few microamperes.
2. Run CLK at 50 MHz and raise EN. RUN follows EN by two CLK edges, and
   from a settled bias the loop settles within the next 8 samples, so
   discard the first 10 codes after EN rises.
3. Tie START and STOP together (tin = 0), release reset_n and give start a
   rising edge. The engine tries each trim bit from the MSB down, waiting
   32 samples and summing 2·CODE − 9 over 256 samples, then compares the
   result c with c + 1 over 1,024 samples each. done rises after 3,552
   samples (71 µs), or 1,440 when c = 31, and TRIM then holds the code.
4. With START and STOP still tied, the mean code over at least 1,024
   samples, less 4.5 and times 5 ns, is the trimmed offset.
5. Apply the measured interval. Read CODE each sample and filter it to
   500 kHz. A high OVL marks a sample in which the inner PFD slipped; the
   loop restarts for one sample and the code of that sample is not valid.
