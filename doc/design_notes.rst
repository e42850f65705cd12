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

SRO overflow after an EN restart
--------------------------------
The edges bench on its shorter timeline (138 samples, events 17 to 20
samples apart) found one sample, nine samples after EN restarted the loop
at +3.6 ns (tt), in which the SRO advanced 30 states: UP2 was held for the
whole sample and the SRO ran at its top frequency. The quantizer folds such a
sample, so the loop's start-up transient can still overflow the SRO, which
the first edges timeline (176 samples) happened not to show. On the second
circuit (SRO dump node, balanced pulsed gains, CCO pair on its own centre
lines) the edges bench at tt recovers within 2 samples and shows no SRO
overflow after the restart. Which change removed it was not isolated.

CI above two hours
------------------
The first whole CI run needed about 35 core-minutes for each of 15 convert
runs and 5 to 8 for each of 30 trim samples, and could not finish within two
hours on 8 cores. The convert bench now stops at the six points that only the
model's agreement row reads until the model exists, the edges timeline is 138
samples instead of 176, and the trim bench steps at 100 ps instead of 50 ps,
which moved the nominal ss_cold offsets by about 10 ps (trim bench, no
mismatch: untrimmed 0.117 to 0.126 ns, largest step 70.7 to 68.8 ps).

Centre sources on lines that did not follow VDDA
------------------------------------------------
At ss_cold a regular-VT PMOS gate sits close to ground (VBP 0.258 V, VBPC
0.11 V), so the sinks that set VBP and VBPC work at the edge of triode.
A 100 mV step on VDDA moved VBPC - VDDA by -13 mV, the common-mode ring
frequency fell by 3.6 MHz over microseconds, and the rings' gain mismatch
turned that into 63.8 ps of offset shift (supply_step, 10 samples). The
centre sources are now lvt PMOS units on their own gate lines (VBCS, VBCC),
set by a one-unit low-voltage-cascode diode fed from four NMOS units. Both
lines sit 0.6 to 1 V above ground at ss_cold and follow VDDA within 3 mV
through the step. VBPC still feeds the SRO and still sits 0.107 V above
ground at ss_cold.

Centre sources binned apart from the SRO
----------------------------------------
The w = 26 centre sources and the w = 0.42 trim reference were mirrored from
the w = 4 reference unit, so at ss_cold the CCOs ran 23% above tt while the
SRO ran 7.5% above. With every ratio built from one unit size the CCO
centre moves +11.0% (ss_cold) and -7.9% (ff_hot), against +7.6% and -9.2%
for the SRO (cco_tune, sro_tune). The trim LSB is 1/96 of the half-tail
unit (a 1/72 LSB gave 68.5 to 70.4 ps a step), so its step follows the
input gain.

Series-stacked units are not a unit ratio
-----------------------------------------
A half-tail unit made of two series pairs of the w = 2, l = 4 NMOS carried
0.92 of one unit at tt, 0.94 at ss_cold and 0.91 at ff_hot, because of the
body effect of the upper device. Every NMOS unit of the macro is now
w = 4, l = 8, the same W/L at four times the area.

Hold load pushed the centre source into triode
----------------------------------------------
The shorted-stage hold replica held SUMP at 1.46 V at ss_cold while EN was
low, and at EN the centre cascode gate VBCC fell by 200 mV and took about
150 ns to recover. One stage NMOS as a diode (lvt, w = 1.4, l = 0.8) holds
the ring current at 1.08 V at all three corners, just above the running
node, and VBCC now moves by 2.4 mV at EN (bias_settle, ss_cold).

Centre frequency 10% high
-------------------------
Eight 8 µA centre units ran at 72.0 MHz at tt, because the bench's 1 MΩ
beside IREF puts 2.21 µA in each NMOS unit. Seven units a ring give
64.9 MHz.

Offset readings limited by the rings' own wander
------------------------------------------------
With no stimulus at all, fP - fN on the CCO-pair fixture moves between 81
and 112 kHz from one 40 ns window to the next at ss_cold while every bias
line stays within 0.5 mV. The rings pull each other through the nodes they
share (the DAC, half-tail and trim switch pairs and the centre gate lines).
A supply-step deck with no step reads 10.3 ps in its window and 25.6 ps
later, and the largest trim step reads 78.4 ps at ss_cold although the bit
currents differ by 0.9% at most. The supply-step, trim-step and half-tail
figures carry this floor. It is not fixed yet.

DAC switching order moved the CCO-pair offset
---------------------------------------------
The CCO-pair fixture drove each DAC cell's D one inverter ahead of DB,
while the quantizer drives DB one inverter ahead of D. Reversing the
fixture's order moved the offset from +26.5 to -24.2 ps at tt and from
+0.126 to -0.023 ns at ss_cold (trim bench, nominal). The steering switch
that turns on last recharges the cell's common node, and the overlap splits
the unit between SUMP and SUMN, so each order charges one sum node more.
The fixture now drives the DAC in the quantizer's order. The loop reads
-55.5 ps at tin = 0 at tt (convert, corrected by theta1), so the two still
differ by 31 ps. A DAC cell whose error does not depend on the order is the
fix still to come.

SRO lost charge to its steering switches
----------------------------------------
With CKP and CKN in phase the SRO ran about 1.1 MHz below its held centre
at every corner (sro_pulse). The steered groups dumped into VSS, so their
switch nodes swung between about 0.45 V and the ring supply, and each PFD
edge took a fixed charge out of the ring. This also made the DN side's
small-signal gain 13% larger than the UP side's. Both groups now dump into
a node held at the ring-supply level by an NMOS diode and a 0.8 pF MIM
capacitor, and the zero-phase error is +0.10 MHz at tt.

SRO sides cannot match held and pulsed together
-----------------------------------------------
The SRO's frequency rises more slowly than its current (about I to the
power 0.7 at tt). Held, the UP and DN sides are the two secants of that
curve, while short pulses see its slope. A 12 µA UP and 10 µA DN group gave
-7.7% held but +16% small-signal pulsed. The DN group is now 11 µA, which
balances the pulsed gains that the loop sees (+1.9 to +5.2% small-signal,
-10.2 to -10.4% at 0.4 cycle) and leaves the held sides 19 to 28% apart.
Every unit is now its own instance, since m copies share one mismatch draw.

SRO restorers stopped at ss, 85 °C, 1.98 V
------------------------------------------
With DN held the ring ran at 31 MHz with a 0.8 V swing, but the restorer
node only moved between 1.19 and 1.98 V and PH[8:0] stopped (sro_tune at
the crossed corner ss_hot_high). The lvt input could not pull against the
w = 0.42, l = 0.5 cross-coupled load on the full 1.98 V supply. An l = 1 load
gives 33.3 MHz held DN there, and the SRO centre at tt is unchanged
(62.93 MHz).

Quantizer clock wire slows CLK to D
-----------------------------------
Wire estimates on the quantizer's clock and preset nets (20 fF each) moved
CLK to D from 1.32 to 1.47 ns at ss_cold (quant_pattern), which leaves
0.53 ns of the 2 ns excess-delay budget.

Looser simulator tolerance moved the transfer
---------------------------------------------
The whole-converter runs were tried at reltol = 3e-3 against the default
1e-3 at the five inputs at tt (convert, first circuit with the new output
loads). At -7.2 ns and +7.2 ns the mean codes agreed within one count, at
0 they differed by two, and at -3.6 and +3.6 ns by 11 and 10 counts
(3.781 against 3.867 and 5.203 against 5.125), 0.43 ns of reading. The
looser tolerance saved 16% of CPU (27.5 against 32.6 CPU-minutes a run)
and was not taken.

Startup deck voided by a ring that never started
------------------------------------------------
A failed measure in the startup deck voided the run instead of failing the
row, so a ring that never starts could not be told from a broken deck. The
deck now keeps the end of the run (150 ns) as the time of a ring with fewer
than two edges and prints a start time above the limit (112.8 ns with the
planted RUN-gate fault at tt).

Startup deck lost its operating point at ff_hot
-----------------------------------------------
In CI run B the startup deck at ff_hot failed dynamic and true gmin
stepping and source stepping, and the transient operating point that
ngspice fell back to ran into the bench's 30-minute limit. The convert deck,
with the same circuit in another order, converged by dynamic gmin stepping.
`.option itl1=1000 gminsteps=100` made ff_hot converge but switched
ngspice to spice3 gmin stepping, which failed at tt and ss_cold in CI run C.
`.option gmin=1e-10` keeps dynamic gmin stepping, which then converges at
all three corners (startup reads 56.9, 55.7 and 58.5 ns at tt, ss_cold and
ff_hot), and adds 0.2 nA at most across a junction. The edges deck has the
same option.

Cross-quad rings ran a third slower than the schematic
------------------------------------------------------
The first drawing of the CCO pair split each ring into two halves on the
diagonals of a cross quad (stages 1 to 5 of CCO_P top left, stages 6 to 9
bottom right, CCO_N mirrored), with every ring node brought to a spine at
the side of its rows. The extracted rings ran at 42 to 44 MHz against
65 MHz on the schematic (cco_tune, tt, `signoff sim` of the extracted
pair). Magic gave every ring node 20 to
34 fF of wiring, a third of it coupling to the neighbouring stages, which
swing the other way and so count twice. The P and N nodes also differed by
up to 6 fF, because the packing of the tracks gave the two rings different
neighbours. The rings are now drawn whole, CCO_P on the left and CCO_N as
its mirror image on the right, with the stages in columns and each ring
node dropping through the PMOS row to the channel that it shares with the
NMOS row. The nodes carry about 14.4 fF each, equal in the two rings within
0.4 fF, and the pair alone runs at 52.0 MHz (cco_match, tt, extracted, CI
run E; 68.2 MHz on the schematic without the DAC). The rings are mirrored, not
common-centroid; a linear gradient across the 70 um between their centres
adds to the offset that the trim removes.

SRO restorers halved the quantizer's resolution
-----------------------------------------------
At tin = 0 the converter's codes spread with a sigma of 1.01 at tt, twice
the 0.50 of an ideal second-order loop at the measured gain (convert, CI run
C waves). The 18 PH transitions of an SRO cycle came in pairs, with gaps of
1.71 and 0.24 states at tt and 1.86 and 0.07 at ss_cold, so the quantizer
resolved 9 states a cycle instead of 18. In each level restorer PH rises as
soon as the input pulls X down, but falls only after the w = 0.42, l = 1
cross-coupled PMOS has charged X back up, 0.6 ns later at tt. That long
load came from the fix for the ss, 85 °C, 1.98 V crossing. The cross-coupled
PMOS is now l = 0.5 and the lvt inputs w = 2, which gives gaps of 1.31 and
0.64 at tt, 1.56 and 0.38 at ss_cold and 1.19 and 0.76 at ff_hot
(loop_sro_phases), and PH still toggles with DN held at the crossing
(33.4 MHz). In one converter run at tt, tin = 0 (schematic CCO pair) the
spread fell to 0.61.

SRO centre 10% fast in the loop
-------------------------------
Fitted to its own edges in the loop, the SRO ran at 68.9 MHz at tt against
62.85 MHz on sro_tune, because the 1 MΩ beside IREF puts 2.21 µA in every
bias unit and the SRO had been sized with an ideal 2 µA. The first
integrator then sat at −0.21 cycle (−0.44 at ss_cold, −7.2 ns), and the
DN2 pulses put up to 1.6 states of ripple on the quantizer input. The
stronger restorers above load each SRO node with more gate and bring the
held centre to 62.16 MHz at tt, 64.72 MHz at ss_cold and 56.76 MHz at
ff_hot (loop_sro_phases), 61.9 MHz in the loop at tt, so the base current
stays as it was.

Supply-step reading carried the rings' wander
---------------------------------------------
Under mismatch fP − fN moves by several kHz from one 40 ns window to the
next in a quiet run, 2.5 to 2.9 kHz rms at tt with a deliberate offset, the
same at a 50 ps and a 20 ps step ceiling, so it is the circuit and not the
solver. A separate VBCC line for each ring left it unchanged. It most likely
comes from each ring's phase drifting against the DAC pattern, since 18
times the ring frequency sits close to a harmonic of 25 MHz at ss_cold and
ff_hot. The old deck also read its first window up to the first gain pulse,
12 ps of false shift at tt. The deck now runs twice on the same mismatch
sample, with and without the step, and the shift is the difference of the
two runs in the same window, every window at least one ring cycle away from
any pulse. A 1 mV step reads 0.12 to 0.18 ps, so the floor is below 1 ps,
and the 100 mV step reads 2.8 to 5.6 ps under mismatch at the three corners
(schematic, 10 samples).

CCO-pair bench step ceiling
---------------------------
The CCO-pair bench ran at a 100 ps step ceiling, where almost every step
sat. At tt the zero-input fP − fN read −14.5 kHz against 0.0 kHz at 20 ps,
which alone gave 0.52% of half-tail mismatch with no mismatch and about
−19 ps of offset. The bench now runs at 70 ps over a 120 ns window (within
7 kHz of 20 ps at tt). At ss_cold the 70 ps ceiling still reads 18 kHz
(about 21 ps) away from 20 ps.

Half-tail figure leaned on the zero-input reading
-------------------------------------------------
The half-tail figure compared (fUP − f0) with (f0 − fDN), so an error in the
zero-input reading enters both gains with opposite signs, 0.35% for 12 kHz
at ss_cold. Each half-tail's gain is now the slope between 8 ns and 4 ns
pulses, which does not use f0, and the old figure is printed beside it.

Input steering on the drawn pair
--------------------------------
On the extracted pair the transfer at ff_hot reads 1.875% FS at +7.2 ns
and 2.85% FS at -7.2 ns (convert, `signoff sim` of the extracted pair),
against 0.57% and 0.17% with the schematic pair (CI run C, and a
`signoff sim` with the new SRO), and the trim bench reads 1.51% of
half-tail mismatch at tt with no mismatch (`signoff sim`, extracted) (slope figure, 0.14% on the
schematic). Both ends move outwards, so each input pulse delivers a charge
of its own beyond the tail current times its width. UPB and DNB carry about
60 fF of drawn wiring on minimum inverters, and the tail nodes TCA and TCB
about 58 fF, against a few fF on the schematic, so the tails' switches
overlap or gap at every input edge and the tail node's charge goes to one
summing node or the other. Inverters eight times the minimum made it worse
(4.07% and 4.80% FS at ff_hot, input gain 0.561 to 0.602 MHz/ns at tt), and
so did two complementary local inverters for each tail (input gain 0.633
MHz/ns, 2.46% through zero at tt). Both were taken out again. An input
pulse on the track beside SUMP also kicked it through about 10 fF, so the
summing nodes now keep the tracks beside their own clear. The cause and
the fix are in the next note.

Input pulses cut short by slow switch gates and kicked into the tail sources
----------------------------------------------------------------------------
The development bench `dev/halftail.py` (`signoff sim dev/pair.toml
halftail`, no mismatch, trim code 16) reads each half-tail's gain through
zero and as the slope between 8 ns and 4 ns pulses. A gain through zero
below the slope means that every pulse loses a fixed part of its width. On
the drawn pair of CI run E the gains through zero were 0.558 and 0.559
MHz/ns at tt against slopes of 0.611 and 0.603 (extracted), so each pulse
lost about 0.7 ns, and at ss_cold 0.537 against 0.748 MHz/ns, about 2.3 ns;
on the schematic the two agree within 0.5%. Runs on copies of the extracted
netlist with chosen capacitors removed (tt) pointed at UP_IN and DN_IN:
without their capacitance the loss was gone (0.623 against 0.612 MHz/ns),
without that of UPB and DNB or of TCA and TCB it was halved.

Cause: a steering switch conducts only with its gate above the tail node
(about the summing node, 1 V) plus a threshold, near the top of the 1.8 V
swing. UP_IN drove the SUMN switch straight from the input PFD's flop
through 64 fF, and its inverted copy UPB came from a minimum inverter
through 64 fF, so the slow edges left both switches off for a few hundred
ps at each edge and shifted the end of each pulse by the UPB delay. At
ss_cold a pulse shorter than the loss was lost altogether, which is also
what failed the input range (20.0 ns at ss_cold, CI run E).

Fix, in three steps, each run with the development bench at tt, ss_cold and
ff_hot on a new extraction:

1. Two local inverters an input (twice the minimum width), UPB and then UPL,
   drawn at the end of the switch row, drive the two switches, and each
   half-tail's cascode stands between its switches, so that TCA and TCB
   carry 15 fF and UPB and UPL 24 to 33 fF of local wiring. The loss fell to
   under 0.2 ns, but the gains through zero came apart (3.3% at tt): UPB had
   30 fF and DNB 14 fF, because the switch order was not a mirror image.
2. With tail A's switches and drivers the mirror image of tail B's, the DN
   gain through zero fell by 16% (0.526 against a slope of 0.611 MHz/ns at
   tt): DN_IN now ran beside TSB, the source of tail B's cascode, and 7 fF
   between them injected at each edge a charge that the cascode passed on to
   one summing node for a few ns; the charge of 2 x 12 fC is that of 1.4 ns
   of half-tail current. Moving only the couplings of the input lines to TSA,
   TSB, VBN and VBNC to ground in a copy of the netlist brought the two
   gains back within 0.5% (ff_hot).
3. The input lines now keep two empty tracks on each side, and UP_IN and
   DN_IN have their spines just beyond the ends of the switch row, so that
   their tracks are a few um long: UP_IN to TSA is 0.10 fF and DN_IN to TSB
   0.11 fF, and UP_IN and DN_IN carry 13 and 12 fF in all. The gains through
   zero now lie within 0.5% of each other at every corner and within 0.2 ns
   a pulse of the slopes, and the slopes within 0.6% (0.05% tt, 0.57%
   ss_cold, 0.005% ff_hot).

Drawn rings that were not quite mirror images
---------------------------------------------
With the input steering mended, the drawn pair still read +74.8 ps at zero
input and trim code 16 at tt (dev/pair.toml halftail, extracted), against
7.2 ps on the schematic, and +47 and +84 ps at ss_cold and ff_hot; at tt the
convert bench read 1.05% FS at -7.2 ns, against 0.08% with the schematic
pair (`signoff sim`). The extraction gave CCO_N's first and last ring nodes
0.25 and 0.32 fF more than CCO_P's (0.8 fF more from xrn_n9 to SUMN), about
0.06% of the ring's node capacitance, which is the 46 kHz by which CCO_P ran
fast. Cause: every group took its body tab on its left end, so the tab of
CCO_N's rows stood at their inner end, beside its last stage, where CCO_P's
stood at the outer end; and a ring node's link through the PMOS row was its
first dropping stub from the left, the outermost for CCO_P and the innermost
for CCO_N. Fix: a group right of the axis takes its tab on its right end
(with the tab's height from the device at that end, as a small device there
first put the contact off its ring), and each node is linked through its
outermost stub. The ring nodes now match within 0.07 fF, and the zero-input
offset at tt is 2.7 ps.

Ring probes and the extracted netlist
-------------------------------------
The extracted netlist is flat inside cco_pair, so a ring node that the
schematic named xrp.n1 becomes xrp_n1, and the benches that read the ring
stages inside the CCO-pair fixture failed on it. The rings are now written
out inside cco_pair with the same names as the extracted nets, so one probe
serves both.

Input lines of the drawn pair load the input PFD
------------------------------------------------
With the drawn pair in the loop the input_range bench reads 221 ps at tt,
205 ps at ff_hot and 20.0 ns at ss_cold (CI run E), against 7.9 ps with the
schematic pair, where a whole sample's pulse is lost at ss_cold. UP_IN and
DN_IN now carry 55 to 65 fF of the pair's drawn wiring, against the 8 fF
that the top level estimated, on the input PFD's minimum flops. The overload
recovery also went from 2 to 3 samples at tt. The fix of the note on the
pulse loss removed both the loss and most of the load (the input lines now
carry 12 to 13 fF), so which of the two failed the range was not separated.
With it the input_range bench reads 38.4 ps at tt, 49.1 ps at ss_cold and
34.0 ps at ff_hot (`signoff sim`, extracted pair), and the overload recovers
in 2 samples (edges, tt).

Earlier cells read back into the layout
---------------------------------------
`load cco_pair -force` reads a cell that an earlier run saved to disk, so
every run of the layout script painted over the last one, and stale contacts
left 29 isolated pieces of local interconnect that failed li.6. The script
now deletes its earlier .mag and .gds files before it draws.

First DRC runs of the drawn pair
--------------------------------
A gate via's metal 1 pad sat 0.12 um above the generator's gate contact,
joined only by a narrower strip, which left notches under the 0.14 um
spacing at every device (met1.2); the strip is now as wide as the pad. PMOS
devices of different heights in one row left nwell notches under 1.27 um
(nwell.2a); one nwell now covers each row group.

Bench windows against the slower drawn rings
--------------------------------------------
The drawn rings run at about 50 MHz instead of 65 MHz, and their first edges
after EN came 26 ns into the supply-step deck, after its gain window had
opened, while the CCO-pair deck ended 20 ns after its window, less than one
period of a slow ring. Both failed with "phase asked outside the edges". The
supply-step deck now places its pulses, step and windows 20 ns later, and the
CCO-pair deck runs 30 ns past its window.

Bench reference current 11% high
---------------------------------
Every fixture fed IREF from a 10 µA source with its 1 MΩ source impedance
returned to VDDA, so the pin received 10 µA plus about 1.1 µA through the
resistor, and every block had been centred on 11.1 µA. The resistor now
reaches VDDA through a 1 µF capacitor, which carries no DC current, so the
pin gets exactly 10 µA at its operating point at every corner while a VDDA
step still moves the reference through 1 MΩ.

Drawn rings at the sample rate
------------------------------
On 10 µA the drawn pair ran at 46.3 MHz at tt with the DAC at mid code (the
cco_tune deck's first run, extracted), within 4 MHz of fs, where the SRO's
sawtooth at the ring frequency aliases into the band. Magic's extraction puts
about 14 fF of wiring on every ring node on top of the 14.4 × 0.8 µm PMOS
gates of the next stage. Stage devices 0.54 µm long (PMOS 14.4 µm, NMOS
2 µm) bring the ring to 65.4 MHz at tt, 63.0 MHz at ff_hot and about
67 MHz at ss_cold on the same bench, with SUM at 0.84 V at tt, 0.1 V lower
than before. At 0.52 µm with the old 1.4 µm NMOS the ring ran at 65.8 MHz,
but its fall delay was 41% longer than its rise (989 against 700 ps at tt);
the 2 µm NMOS brings that to 16% and the ring to 67.1 MHz at 0.52 µm, so the
length went back up to 0.54 µm.

Level restorer too slow for the faster ring
-------------------------------------------
With the shorter ring devices the pair alone (cco_match, extracted) ran at
75 MHz at ss_cold, and CKP stopped: the restorer's cross-coupled PMOS loads
(0.42 × 1 µm) pulled the low side up at about 0.25 V/ns at −40 °C, so it
never reached the output inverter's threshold within a half period. Loads
0.5 µm long with the lvt inputs doubled to 2 µm, which keeps their ratio for
low ring swings, flip it within the half period; cco_match then reads
76.6 MHz at ss_cold and 71.7 MHz at ff_hot.

Held reference in a power-up bench
----------------------------------
The bias bench ramps VDDA from zero, so the capacitor that holds the 1 MΩ
source impedance at zero DC current was charged at an operating point with
no supply. With the pin's isolation device off there, the 10 µA source drove
IREF to several volts, and the bench read 4.3 V on IREF and 16.5 µA units,
or stopped with "timestep too small", at the crossed corners. That bench now
feeds IREF from an ideal source that ramps with VDDA, and the units read
1.98 to 2.03 µA at every crossing.

CCO-pair reading not converged in the step ceiling
--------------------------------------------------
The CCO-pair bench's zero-input reading at trim code 16 moved by up to 20 ps
with its step ceiling (50.4, 70.2, 62.6 and 66.1 ps at 70, 30, 20 and 10 ps,
tt, nominal, reltol 1e-3), so no ceiling it could afford held within 5 ps of
a 20 ps reference. Runs with some DAC cells held still showed where the error
lies: the reading follows the number of cells that switch each sample
(−22 ps with one of nine, +25 ps with five, +70 ps with nine, at 30 ps), about
11 ps a switching cell, and the step-ceiling error grows with it (3 ps
between 70 and 30 ps with one cell, 20 ps with nine). Output loads on D as in
the converter fixture moved it by 2 ps only. The switching edges were
under-resolved at reltol 1e-3: at 70 ps with reltol 3e-5 the reading is
63.0 ps at tt and −50.0 ps at ss_cold (in ps of the tt gain), within 0.6 ps of
20 ps and 3.1 ps of 10 ps, for 14% more timepoints. The bench now runs at
reltol 3e-5. In the loop the DAC switches 8.4 cells a sample at tin = 0 and
about 6.2 at ±7.2 ns (convert, tt, CI settings), against nine in the bench,
so the count alone accounts for about 7 ps of the bench's reading.

Slow ring next to fs at 9 µA
----------------------------
With 9 µA into IREF at ff_hot and +7.2 ns the ring that the DAC slows ran at
49.5 MHz, 0.5 MHz from fs, while the other ran at 59.3 MHz; the first
integrator's phase drifted by 19 cycles over the counted window, the inner
PFD slipped twice and the SRO left its window in 24 samples (convert,
`make iref`, 9 µA half). At 10 µA the same point converts with the slow ring
well above fs. Not mended yet: the rings need about 10% more headroom above
fs at the slow side of the range, or a centre that tracks less with IREF.

SRO out of its window at 11 µA
------------------------------
With 11 µA into IREF at ss_cold and −7.2 ns the SRO's advance left the 18 to
27 state window in 24 of 128 samples and the first integrator's phase
drifted by 16 cycles. The raw code sum read 577, near mid-scale, against
about 392 for −7.2 ns (convert, `make iref`, 11 µA half). The fitted ring
frequencies came apart (58.8 and 66.9 MHz), which is the loop out of lock
rather than a slip of the inner PFD (none counted). At +7.2 ns one sample
overflowed. Together with the 9 µA failure at ff_hot, the loop holds ±7.2 ns
only near 10 µA. Not mended yet.

Half-tail match over its limit with the converged pair bench
------------------------------------------------------------
With the CCO-pair bench at reltol 3e-5, the trim bench read the UP_IN and
DN_IN half-tail gains 1.09% apart at ff_hot, mismatch sample 3 (CI run H,
extracted pair), where the same sample read at most 0.99% at reltol 1e-3
(CI run G): the looser setting had under-read the mismatch. Not mended yet;
the row is pending with the earlier attempts (wider tails, slope readings,
stronger and local switch drivers, guarded lines, mirrored taps).

Loop and pair apart at zero input
---------------------------------
With both benches converged the loop read +33.0 ps at tin = 0 (convert at
the first convergence reference, tt) and the CCO-pair bench +63.0 ps at the
same trim code, 30.0 ps apart against the 25 ps of offset_agreement. The
pair bench switched all nine DAC cells every sample, where the loop switches
8.35 (its D words at tin = 0 rotate through 111100000, 000011110, 111100001
and 000011111). Playing the loop's recorded D sequence into the pair bench
over 100 samples read +57.3 ps against +62.4 ps for the old pattern in the
same window, so the pattern was worth 5 ps and the rest of the gap lies
elsewhere. The fixture now drives a six-sample pattern with the loop's
8.33 switching cells a sample and every cell on half the time: +56.1 ps at
tt and −53.0 ps at ss_cold (dev/pair.toml, nominal), 23.1 ps from the loop
at the reference. At the CI's settings the loop reads +9.4 ps, so the row
is still missed in CI. The supply-step deck keeps the two-sample pattern,
because its four-sample windows must hold whole patterns.

At ss_cold the gap is wider. The loop read −172.1 ps at tin = 0 at the CI's
settings and −116.7 ps at the first reference (`make offset-corners`), the
pair −53.0 ps, so the two are 64 ps apart at the reference, and the loop's
own reading moved by 55 ps between the settings. The transfer's code sums
at ss_cold agree within 2 counts between the same settings, but a count of
the 128-sample sum is worth about 40 ps of input, so that agreement says
little about the zero-input reading. Not mended yet.


Ring curve points pulled by the other ring
------------------------------------------
Read at finer settings, the model bench's ring-curve points near the
zero-input current moved by 7 to 10 kHz, more than the 0.01% that the
model's SNDR needs. At ±1 µA from the zero-input current the two rings beat
at only 2.2 to 2.6 MHz, and each pulls the other by up to 10 kHz with the
phase between them, so a 70 ns window caught part of a beat. Each plateau
is now fitted with the first two harmonics of the beat, and the two
plateaus next to the operating point get a 450 ns window, at least 0.75 of
a beat period (the bench stops if it is shorter). Every point then reads
within 5.5 kHz of a 20 ps reference at tt, ss_cold and ff_hot.

Trim ends read before the trim sources settled
----------------------------------------------
The curve deck stepped the trim code to 31 and 0 inside one transient, and
at tt CCO_P still read 0.55 MHz low 35 ns after the step to code 31,
because a trim source that switches off settles slowly. The two trim ends
now run in decks of their own from EN.

One supply-step run instead of two
----------------------------------
A single transient with the 100 mV step inside it would save a third of
the supply-step bench, but none of five window arrangements agreed with the
two-run reading within 2 ps at tt. At ss_cold the rings sit near 8 cycles
per 3 DAC patterns, so fP − fN drifts by 5 to 7 ps over hundreds of
nanoseconds, and no affordable window spans a whole beat. The bench keeps
its two runs. Its late window moved next to the main one (245 to 325 ns),
which shortens each run from 430 to 350 ns and leaves offset_shift_ps
unchanged (1.83 ps at tt, 4.38 ps at ss_cold, nominal).

Pulsed intercepts at a looser reltol
------------------------------------
With the CCO-pair bench's pulsed runs at reltol 1e-4 (the zero-input runs
keep 3e-5) every trim-row figure stays within 5 ps of the 20 ps reference
and every gain and slope within 0.1%, but the DN intercept at ss_cold reads
5.2 ps from it (161.6 against 166.9 kHz). Part of it is the measured pulse
widths, which move by up to 5 ps at 1e-4. The all-3e-5 settings missed both
ss_cold intercepts too (5.2 and 7.7 ps). The intercepts set only the model's
offset, so the model's mean code carries about 8 kHz (10 ps) of reading
uncertainty from them, small against the 320 ps of model_agreement.

Offset follows VDDD through the DAC drivers
-------------------------------------------
The supply-step deck once stepped VDDA alone and ran the DAC drivers, the
input steering and the enable from a bench rail. Supplied as the top level
supplies them (the DAC drivers, the input PFD and the enable on VDDD), a
100 mV step on VDDD moves the pair's offset by +23.2 ps at tt, +81.2 ps at
ss_cold and −30.0 ps at ff_hot, where a VDDA step moves it by −4.3, +12.4
and −6.2 ps (supply_step deck, extracted pair, nominal devices). A
development copy of the fixture with a rail for each group of devices read
22.9 ps at tt, and stepping its rails one at a time put 17.5 ps of it on
the DAC drivers: 15.5 ps on the D inverters, 0.7 ps on the DB inverters and
−7.9 ps on the inverter before them. The figures below come from that copy
unless they say otherwise.

Cause: each cell's two switches do not switch as mirror images. With DB
one inverter ahead of D, a cell breaks before it makes when it moves onto
SUMP but makes before it breaks when it moves back, and for that overlap
the two switches join SUMP and SUMN through the cell's common node. A cell
with its sums held at fixed voltages took the same charge from each to
0.1 fC a cycle at 1.7, 1.8 and 1.9 V of drive, so the error is not the
charge that the cell delivers but the way its edges pull the two running
rings, and that depends on the edge timing, which follows VDDD. With ideal
complementary drive the drivers' share fell to −0.3 ps (tt), 1.3 ps
(ss_cold) and 0.0 ps (ff_hot) when both edges broke before they made, and
to 19.0, 3.1 and 2.1 ps when both made before they broke.

Tried, each with the supply-step deck at the named corners, drivers' share
unless the whole step is given:

1. D and DB from an XOR and XNOR pair, one inverter each: 10.7 ps (tt),
   53.9 ps (ss_cold) and 27.4 ps (ff_hot) for the whole step. The two
   cells' delays differ and move apart with VDDD.
2. lvt steering switches: 14.6 ps at tt for the whole step.
3. A capacitor from DB to SUMP and from D to SUMN to cancel the gate
   coupling: 25.3, 9.9 and 8.2 ps at tt for 0.5, 1 and 2 fF, −25.7 ps at
   ff_hot for 1 fF.
4. A cross-coupled NOR latch fed by X and an inverted X: 2.7 ps (tt),
   0.7 ps (ss_cold) and 15.6 ps (ff_hot). It breaks before it makes, but
   the inverter delays one of the two edges, and that delay moves with
   VDDD (34 ps from X's supply alone at ff_hot).
5. lvt trim switches, for the pair's own VDDD pin: −47 ps at ss_cold on
   the schematic pair.
6. A strobed NOR latch a cell. X and its inverse were gated by STB_B, a
   delayed copy of the clock (dlygate4sd3, clkdlybuf4s25 and clkinv_4)
   that opened every latch 1.4 ns (tt) to 1.9 ns (ss_cold) after CLK, so
   both switches of a cell moved on the one strobe edge and broke before
   they made. With nominal devices the whole VDDD step read 4.4 ps at tt,
   75.4 ps at ss_cold and −6.0 ps at ff_hot, and the VDDA step −7.4, 21.7
   and 1.1 ps (a 350 ns version of the deck). Under mismatch it missed at
   every corner: the worse rail read 33.2 ps at tt (sample 2), 97.5 ps at
   ss_cold (sample 6) and 34.3 ps at ff_hot (sample 4) in CI run L
   (20a116e, a clean clone that stopped before its model bench). CLK to
   D read 2.38 ns at ss_cold (model bench's quantizer deck, nominal), past
   the architecture's 2 ns.

   It was withdrawn for its cost. The latches and the strobe added 152
   transistors to the quantizer's 36 in its drivers. A 600 ns slice of the
   convert deck ran 258 s against 215 s with inverter drivers, and the
   same drivers in the CCO-pair fixture made two cases of the CCO-pair
   bench run 99 s against 54 s (tt, nominal, runs side by side on this
   8-core machine); one case with ideal sources in place of any driver ran
   19 s against 28 s. Every block bench that runs the fixture (the convert
   bench's block figures, the model and trim benches) grew by about as
   much. A clean-clone CI of 20a116e on another machine of this kind took
   47.0 core-minutes a convert run and stopped at its 120-minute limit
   after 942 core-minutes, before the model bench.

Not mended: the quantizer drives each cell with two inverters again, and
the row supply_step stays open in signoff/pending. Under mismatch the
VDDD step reads at worst 31.1 ps at tt, 133.7 ps at ss_cold and −41.6 ps
at ff_hot, and the VDDA step −51.7 ps at ss_cold (CI run M, 46255a7). At ss_cold most of the
step does not come through the DAC drivers (with the strobed latches the
whole step still read 75.4 ps there) but through the pair's own VDDD pin,
where the trim inverters' step raises the trim switches' gates and kicks
charge into the rings (35 ps in the first window on the schematic pair).
There the
drawn rings run at 66.7 MHz, four cycles in three samples, and the kick
decays over about 100 ns as they re-lock to the PFD's and the DAC's edges
(373 ps in the window at the step, 75 ps 40 ns after it, 24 ps 110 ns
after it, with the strobed latches). A mend needs drivers whose two edges
stay together as VDDD moves at a cost in devices that the benches can
carry, and a trim switch drive that does not follow VDDD.

Supply-step late window dropped
-------------------------------
The supply-step deck printed a second, late window (245 to 325 ns) that no
row judged. With three runs a sample (a step on VDDA, a step on VDDD and
none) it now ends 25 ns after the judged window, at 270 instead of 350 ns,
which takes about a fifth off the bench; the judged window and its reading
do not change.
