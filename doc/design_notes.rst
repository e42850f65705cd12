Design notes
============

Each entry is a failure met while designing, with its cause and the fix.
The figures name the bench and corner that showed them and come from
schematic simulation unless an entry says otherwise.

Bias units off by 15% from a wide reference
-------------------------------------------
A w = 10 µm reference diode mirrored into w = 2 µm units gave 1.89 µA
instead of 2.21 µA at tt (bias_units bench). The kit's models are binned by
width, so a W ratio is not a current ratio. Every ratio in the bias tree,
the DAC and the CCO pair is now built from separate unit instances of one
size.

IREF pin starved at ss_cold
---------------------------
IREF and VBN are separate ports, joined at DC by an NMOS held on by VDDA.
At w = 4, l = 0.5 it dropped most of the supply at ss_cold and the units fell
to 1.5 µA. An lvt device at l = 0.15 keeps the drop small at every corner.

NMOS cascode bias at the edge of saturation
-------------------------------------------
The first VBNC diode left the unit device with 0.24 V across it, where its
output resistance collapses. A w = 0.5, l = 5 diode raises that to 0.30 V.

Ring node too high with regular-threshold devices
-------------------------------------------------
With regular-VT ring inverters SUMP sat at 1.46 V at tt, far above the
1.17 V budget at ss_cold, because the pfet threshold is about 1 V. lvt ring
devices, 0.8 µm long, bring the node to 0.88 V at tt and 0.98 V at ss_cold
(cco_tune bench).

Centre source kicked at EN
--------------------------
While EN held the rings, SUMP rose towards VDDA and pushed the cascoded centre
source into triode. At EN this kicked VBP by 60 mV, which recovered over about
1 µs through 18 pF of gate on a 2.2 µA diode, and the first tuning figures
were taken during that drift. A shorted-stage replica load, switched in while
EN is low, now holds SUMP near 1.2 V, and VBP moves by less than 0.5 mV.

Trim units at twice their current
---------------------------------
The trim units ran at 54 nA instead of 24 nA because the narrow w = 0.48,
l = 4 PMOS in the trim reference gave 2.2 times its nominal current. A
w = 0.42, l = 8 device gives about 25 nA.

Level restorer lost the ring swing
----------------------------------
With regular-VT inputs the level restorer stopped toggling at a 0.77 V ring
swing (24 µA of ring current at tt). lvt inputs work down to 0.68 V, which
covers the lowest ring current in the loop (about 27 µA at ff_hot).

Vectors lost across reset
-------------------------
In ngspice a `let` vector does not survive `reset`, so a deck that runs several
cases in one session carries its results in `set` variables, or writes each
case to its own wave file as the CCO-pair benches do.

Trim bench stopped before its last edge
---------------------------------------
The first trim runs failed with "phase asked outside the edges": the
transient ended 5 ns after the measurement window, before the first CKP
edge past it, so the phase at the window end could not be interpolated. The
run now ends 20 ns after the window, more than one ring period.

SRO bias disturbed at EN
------------------------
While EN held the SRO, its ring supply node rose to VDDA, and the start of
the ring knocked VBP down by 35 mV (a 12% current error) for over 100 ns
(sro_tune bench, tt). A small load on the ring supply while EN is low keeps
it near 1.0 V, and VBP no longer moves at EN.

SRO tuning range short of the target
------------------------------------
The SRO frequency rises more slowly than its current, because the ring
supply voltage climbs with current, so dI2 = 0.4 I_mid gave only ±17 MHz.
I_mid = 20 µA with dI2 = 12 µA gives a centre of 62.8 MHz and dF2 = 26.8 MHz
at tt (sro_tune bench). The UP side gains 22.9 MHz and the DN side
30.7 MHz, an asymmetry that stays open.

First quantizer word wrong after RUN
------------------------------------
A dfrtp whose reset is released while CLK is still high takes the value that
its master latch caught at that edge, so the first word after RUN held two
ones instead of five (quant_pattern bench). A dlxtn_1 latch now releases the
second-rank preset only while CLK is low.

Quantizer miscounted at ss_cold
-------------------------------
One inv_1 driving 27 flop clocks slewed about 0.4 ns at ss_cold, and four
samples were miscounted. A clkbuf_4 inside the quantizer drives the flop
clocks.

Input-PFD clear pulse too short
-------------------------------
clkdlybuf4s25 alone gave a 0.23 ns clear pulse, too short to clear both flops
at ss_cold. dlygate4sd3 followed by clkdlybuf4s25 gives 0.61 ns at tt and
0.70 ns at ss_cold, ending 0.91 ns after CLK at ss_cold (control_slip bench),
well before the earliest STOP at 2 ns.

Offset reading wandered with the ring's uneven transitions
----------------------------------------------------------
Read over consecutive 40 ns windows, fP - fN on the CCO-pair fixture wandered
by ±150 kHz (±200 ps of offset) with a period near 125 ns, which buried the
offset, trim-step and supply-step figures. Two causes stacked up. A single
edge a cycle was interpolated across the DAC pattern's frequency steps, and
when every stage transition was counted as 1/18 cycle, the unequal rise and
fall delays of the ring (900 ps against 750 ps, and 1,031 ps against 697 ps in
the enable stage) made the reading depend on where the window edge fell in
the cycle. The stage NMOS devices were resized so that rise and fall match
within about 1% at tt, and the reading now interpolates each of the 18
transition trains on its own edges and averages them, so uneven spacing
cancels.

Trim step over 80 ps at ss_cold
-------------------------------
With 25 nA units the nominal trim bench gave a largest step of 81.9 ps at
ss_cold (54.6 ps at tt), because the units and the input gain shift apart
over the corners. An eleventh reference diode unit brought it to 77.3 ps,
still too close to the limit for mismatch samples, and a twelfth lowers the
units to about 21 nA.

Supply-step reading ran out of edges
------------------------------------
The first supply-step runs ended 5 ns after the last window, before every
transition train had an edge beyond it, and the post script stopped with
"phase asked outside the edges". The deck now runs 25 ns past the window.

Input range judged on one PFD output
------------------------------------
The first input-range deck compared the DN_IN width with 8 ns and read
8.62 ns at ss_cold. Both outputs of a tri-state PFD carry the reset delay
(0.61 ns here), so the CCO pair sees UP_IN - DN_IN; judged on that
difference the error is 9 ps at ss_cold.

Open misses
-----------
These rows are run by CI and stand in the pending list with their figures.

* Trim step at ss_cold under mismatch. The trim bench gave 54.3 to 87.4 ps
  over 10 samples, two over 80 ps, where the nominal circuit gives 70.7 ps.
  The spread (σ 11 ps) is far above what 1.5% unit matching would give, so
  the unit currents or their steering switches mismatch more than the first
  estimate. Attempt 1 lowered the units from 25 to 21 nA.
* Supply step at ss_cold and ff_hot. Under mismatch the 100 mV step moves
  the offset by up to 63.8 ps at ss_cold and 21.6 ps at ff_hot (15.2 ps at
  tt, 10.0 ps at tt without mismatch). The cause is not yet found.
* Half-tail gain match. UP_IN and DN_IN gains differ by up to 1.70% at
  ss_cold (σ 0.51%), against a 0.3% σ budget; each half-tail is four
  w = 2, l = 4 units, about four times too little area.

SRO overflow after an EN restart
--------------------------------
The edges bench on its shorter timeline (138 samples, events 17 to 20
samples apart) found one sample, nine samples after EN restarted the loop
at +3.6 ns (tt), in which the SRO advanced 30 states: UP2 was held for the
whole sample and the SRO ran at its top frequency. The quantizer folds such a
sample, so the loop's start-up transient can still overflow the SRO, which
the first edges timeline (176 samples) happened not to show. The cause in the
loop's state at release is not yet found; the row recovery stands in the
pending list.

CI above two hours
------------------
The first whole CI run needed about 35 core-minutes for each of 15 convert
runs and 5 to 8 for each of 30 trim samples, and could not finish within two
hours on 8 cores. The convert bench now stops at the six points that only the
model's agreement row reads until the model exists, the edges timeline is 138
samples instead of 176, and the trim bench steps at 100 ps instead of 50 ps,
which moved the nominal ss_cold offsets by about 10 ps (trim bench, no
mismatch: untrimmed 0.117 to 0.126 ns, largest step 70.7 to 68.8 ps).
