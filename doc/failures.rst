.. ---------------------------------------------------------------------------
.. failures.rst : design failures met and their fixes
.. ---------------------------------------------------------------------------

==========================
Hogback design failures
==========================

Each failure below was met in simulation of the schematics. The cause and
the fix are given in a sentence or two.

1 Common-mode loop margin
=========================

The first hb_cmfb had 150 fF on vctl. The common-mode loop crossed at 67 MHz,
next to the output pole, with 22 degrees of margin at tt_3v3_27c (prototype
deck, loop broken at vctl). The error pair and the steered tails were
degenerated and the vctl capacitor raised to 1.2 pF of cmim. The cmloop
testbench now gives 72.6 degrees at 13 MHz at tt_3v3_27c, and 76 to 81
degrees at the other four corners before the final resistor values.

2 Output polarity
=================

Three inverting stages made outp the inverse of inp. Stage 1's outputs are
crossed in the top level, and tap2 reads stage 2's outputs crossed, so the
amplifier and every tap are in phase with the input.

3 Cascode reference starved by body effect
==========================================

The PMOS cascode diode of the reference branch in hb_bias had its body at
vdd. Its source sat 1.2 V below vdd, so body effect raised its threshold and
pulled its drain down to 0.31 V, leaving the NMOS reference mirror in triode.
The copies ib2, ib3 and ibcm came out at 43 uA instead of 50 uA, and stage 2
lost 38% of its current at ss_3v0_m40c. Every PMOS cascode of hb_bias now sits
in its own well tied to its source.

4 Corner spread of the gain
===========================

With fixed tail copies in stages 2 and 3, the gain at tt_3v3_27c was 23.5 dB
but fell to 22.60 dB at ss_3v0_85c and rose to 24.28 dB at sf_3v6_m40c
(schematic, signoff run). Stage 1 spread by 8.5% although its bias came from
the constant-gm core. The core's M12 ran at about 2 V of Vds and its diode
M11 at 0.75 V, both at L = 0.45 um, so DIBL moved gm times Rb by 10% between
the 3.0 V and 3.6 V corners. The pair, at another Vds again, followed neither.
The core devices and both pairs now have L = 0.9 um, an NMOS cascode holds M12
at the Vds of M11, and stage 2 takes its tail from the core as well. The
stage chain now spreads from 23.20 dB to 23.76 dB over the five corners
(characterisation run on the schematics, recorded in the allocation record).

5 Transient runs that stop
==========================

The testmode transient stopped with 'timestep too small' at a break cycle of
the test logic (39.7 us at tt_3v3_27c), and the powerup transients stopped
when vddd arrived at sf_3v6_m40c and ss_3v0_m40c. See section 9 for the
causes and fixes.

6 Gain mismatch from the bias core
==================================

The gain over mismatch had a sigma of 0.23 dB at tt_3v3_27c on the first cut
and 0.175 dB after the corner fixes (ac testbench, 8 samples). The
constant-gm core sets stage 1 and stage 2 gm through only about 75 mV across
Rb, so a threshold mismatch of 1 mV between M11 and M12 moves both gains by
about 1%. A block-level mismatch run with the mismatch of one block at a
time gave 0.057 dB from the bias, 0.049 dB from stage 2, 0.062 dB from stage
3 and 0.033 dB from stage 1. The core was made four times larger at the same
current density, the tail diodes of stages 1 and 2 grew to 16 um / 2 um, and
the load of stage 2 and the degeneration of stage 3 went to 2 um wide rppd.
The ac testbench then gave 0.124 dB on the schematics and 0.065 dB with
hb_stage1 extracted, whose pair fingers draw their mismatch one by one.

7 Stage 3 out of saturation at the cold corners
===============================================

With stage 2 biased from the constant-gm core its current falls by a quarter
at ss_3v0_m40c, so its output, which is stage 3's gate, rose to 1.99 V while
the switch-replica reference put the output common mode at its lowest,
1.35 V. At the trough of 0.8 V p-p the stage 3 pair came 30 mV into triode
(operating-point probe of the characterisation deck, schematic). The review
of the revised bias found the same case. hb_stage2 now carries a bleed that
sinks 25 (ibf - 0.4 ib2) from the node above its loads, so its shared
resistor carries 25 ibf whatever the constant-gm current. The stage 3 tails
were widened 1.5 times for Vdsat. The smallest stage 3 pair margin is now
0.19 V (ss_3v0_m40c) and the smallest tail margin 0.19 V (ss_3v0_85c).

8 Operating point lost at the cold slow corner
==============================================

At ss_3v0_m40c the ac runs of mismatch samples 3, 4 and 5 failed Newton,
gmin stepping and source stepping, and ngspice fell back to a transient
operating point (signoff sim, ac testbench, 8 samples). Sample 5 solved
with the test logic replaced by resistors, so the cause lies
in the flip-flops of the synthesised logic, whose storage nodes Newton could
not settle from a zero start. The mapped-netlist converter now writes a
nodeset of each flop's reset state into hb_testctrl. trst_n is pulled low
inside the macro, so that is the state the powerup testbench shows the flops
reaching. With the nodesets, sample 5 solved by dynamic gmin stepping.

9 Causes and fixes of the stopped transients
============================================

Power-up with vddd first. The powerup transient stopped about 0.59 us into
the vddd ramp at ss_3v0_m40c and sf_3v6_m40c, with vdd still at zero; the
message named xdut.ib1, but the nodes that moved were the storage nodes of
the flip-flops in hb_testctrl, which were crossing from 0.2 V to 0.5 V with
vddd. Only the two flops of the reset synchroniser were cleared by trst_n.
The setting and enable flops were cleared by the synchroniser's output, which
has no defined level while vddd is below the cells' thresholds, so their
latches had nothing to hold them while vddd crossed the point where each
latch becomes bistable. Every flop is now cleared by trst_n itself, which the
pad pull-down holds low from the start. The release is synchronised at the
input instead: the input synchronisers load zero until trst_n has been high
for two tclk edges, and every later flop loads its own reset value meanwhile.
The logic bench passes with the change, and the powerup bench then ran
through in both supply orders at all five corners (signoff sim powerup,
hb_stage1 extracted).

Inputs floating in the break cycle. With both input switches and tap 0 off,
ap and an had no DC path, and the charge of the opening switches kicked them
to 2.9 V and 0.9 V in a short copy of the testmode run. The new cell
hb_inhold holds both at vdd/2 through about 150 kohm of rppd each, from an
rppd divider of the same unit. At tt_3v3_27c it costs 11 uA, 0.008 dB of
gain and 66 pV/rtHz behind 140 ohm (block bench hb_inhold.sp, run by hand).
The first hold was of rhigh, about 550 kohm a leg. With it, the ac run of
mismatch sample 8 at ff_3v6_m40c failed Newton, gmin stepping (which
reported a singular matrix at an internal node of a hold resistor) and
source stepping, and its transient operating point ended in NaN after ten
minutes (whole signoff run). The same sample solved with the hold of rppd,
and the ac runs of eight samples at ff_3v6_m40c and at ss_3v0_m40c then
solved without the transient fallback (signoff sim ac).
The attenuator now runs whenever the normal input is off, so its outputs are
already at their level when the test switch closes after a break.

Clock above the pin table. The testmode bench clocked tclk at 40 MHz, above
the 20 MHz maximum. It now clocks bursts at 10 MHz, only after a change of
tmode or tsel.

Stops at the tester's edges. With the fixes above, the testmode transient
still stopped with 'timestep too small' at one corner or another, always at
the first step past the start of an edge of a logic pin (tclk falling, tsel0
rising, trst_n rising), with the message naming a different node each time
(trst_n, xdut.ib1, xdut.en_test, inp). At ss_3v0_m40c over the first 1.2 us,
the same logic with the same stimulus and nothing else ran through, and so
did the whole circuit with the logic replaced by sources, or with the
shifters' inputs buffered by ideal amplifiers. Any small change moved the
stop to another edge or removed it: ideal resistors in place of the pull-down
or of hb_inhold, other tolerances (abstol, vntol, chgtol, itl4), KLU,
gmin of 1e-10 and trapezoidal integration each ran through at one corner
and stopped at another. No node without a state was found.

Each logic pin now carries 10 pF for its tester channel and pad, which the bench had left out, so an edge reaches
the cells rounded by 0.5 ns instead of within picoseconds. That alone, or
with steps of at most 20 ns in place of 100 ns, still left one corner of
five stopping, and so did a print step of 0.1 ns or the rppd hold. With the
pin capacitance, 20 ns steps and a truncation-error tolerance seven times
tighter than the default (trtol=1), the testmode deck ran through at all
five corners (hand runs of the signoff deck, hb_stage1 extracted), with the
same options at every corner. This is a guard against the simulator, not a
fix of the circuit, and the cause inside the simulator was not found.
A lowered pivtol, tried for speed, stopped the run at tt_3v3_27c and was
taken out.

10 Operating point lost at a crossed corner
===========================================

At ff_3v6_m40c_wcs (fast devices, 3.6 V, -40 C, high-resistance passives) the
ac run of mismatch sample 8 found no operating point. Newton reported a
singular matrix at the divider node of hb_inhold, dynamic gmin stepping, true
gmin stepping and source stepping failed, and the transient operating point
ended with every node at NaN after ten minutes (signoff sim ac, 8 samples,
sweeps/crossed.toml). The other seven samples solved, and the powerup bench
starts the circuit in 0.1 us at that corner, so the circuit has its operating
point and Newton did not find it from a zero start.

A nodeset of the whole bias network solved the sample, but a nodeset of the
five nodes of the constant-gm core alone still failed, so nodesets were not
kept. Raising the iteration limit to 2000 did not help. A shunt of 1 Tohm from
every node to ground (rshunt=1e12) solved it by dynamic gmin stepping, to the
same node voltages as the nodeset within 1e-7 V. Every signoff simulation now
runs with it. It draws at most 3.6 pA from a node, and at tt_3v3_27c the input
noise (4.013 nV/rtHz) and the offset sigma (1.14 mV, 30 samples) came out as
before (signoff sim). This is a guard against the simulator, and the circuit
is unchanged.

11 Common-mode amplifier tail in triode
=======================================

hb_cmfb fed its PMOS error pair from one 100 uA tail (M6, 16 um / 1 um)
through 8 kohm to each source, so 50 uA a side dropped 0.4 V below the tail.
With the pair's Vsg above the sensed level, the tail was left with about
0.16 V of Vsd against a Vdsat of 0.43 V at tt_3v3_27c. It sat in triode at
all fifteen corners, with margins from -0.21 V (sf_3v6_m40c) to -0.31 V
(ff_3v0_85c) (signoff sim, headroom, locked and crossed corners, hb_cmfb
from its schematic), so its current depended on vdd and on the output level.

The tail is now one 25 uA source per side (M6 and M11, 32 um / 1 um, with
the diode M5 widened to match), and the degeneration sits between the two
sources (R4 and R5 in series, 10 kohm each), where it carries no DC. The pair
went to 40 um / 0.5 um for a lower Vsg. The resistors were sized to hold the
loop's crossover within 4% of its former value at the five locked corners.
The tail margin is now 0.28 V at its worst (ss_3v0_85c_bcs) and 0.38 V at
tt_3v3_27c (signoff sim, headroom, same corners). The common-mode phase
margin rose by 1.1 to 2.4 degrees, to 66.2 degrees at its worst
(ff_3v6_m40c) and 72.1 degrees at tt_3v3_27c (signoff sim, cmloop, five
locked corners, schematic). Gain, bandwidth and input noise at tt_3v3_27c
and ss_3v0_85c moved by less than 0.001 dB, 0.01 MHz and 0.001 nV/rtHz
(signoff sim, ac and noise, schematic).

12 Stage 3's input level at the crossed corners
===============================================

Stage 3's input level is vdd less two drops in stage 2: R0 above the loads
and RL2 carrying half the tail. R0 carried the tail plus a bleed of
25 (ibf - 0.4 ib2) from a fixed ibf of 25 uA. The constant-gm ib2 spreads
from 34.8 uA to 65.5 uA, so at hot corners with low-resistance passives
0.4 ib2 passed ibf and the bleed was cut off (0.005 uA at ss_3v0_85c_bcs).
R0's drop spread from 0.770 V to 1.057 V against 0.926 V typical, and stage
3's tail margin fell to 0.132 V (signoff sim, operating point and headroom,
fifteen corners, schematic).

The same runs showed that stage 3 keeps 0.15 V in pair and tail at every
corner only while the whole drop from vdd stays between 1.330 V and
1.346 V. A drop that follows a threshold (the reference diode spreads
+/-6%) or the supply (+/-9%) has no room at all, and the RL2 drop alone
moves by 0.18 V with ib2. Holding R0's drop alone was therefore not enough.

hb_bias now makes ibf from a bandgap current generator (two pnpMPA diodes
1:8, rppd resistors and an OTA), so ibf follows 1.23 V over an
rppd resistance. hb_stage2's bleed is 45 (ibf - 0.4 ib2), which over-cancels
ib2 in R0 (now 1.125 kohm) by the RL2 drop, so the whole drop is ibf times a
ratio of rppd resistors. With stages 1, 2 and 3 and hb_cmfb extracted it
spreads from 1.316 V to 1.352 V over the fifteen corners (1.343 V typical),
with a mismatch sigma of 12 mV at tt_3v3_27c (8 samples, an earlier
revision, schematic). R0's own drop moves from 0.802 V to 1.002 V, by
design, because it offsets the RL2 drop. Stage 3's smallest margins are
0.178 V (pair, ff_3v6_m40c_wcs) and 0.180 V (tail, ss_3v0_85c_bcs), and
stage 2's 0.202 V (signoff sim, level and headroom, fifteen corners, hb_bias
from its schematic).

The first generator had 150 fF on its OTA output and a 4 um / 2 um mirror
load. Review showed 5 degrees of loop margin or less, a 47 mV sigma of the
level drop from the OTA's offset, and a stable low-current state that an
offset of a few millivolts selects at power-up. The OTA is now 40 um / 4 um
and 16 um / 8 um with 3 pF (section 13), and its start-up is described in
section 13.

13 Bandgap held with both diodes off
====================================

The first bandgap had a current-sensing start-up that pulled the branch
gate down while a branch carried less than about 12 uA. Once hb_bias was
drawn, its start-up row failed at the three -40 C corners (ibf at 11.6 to
12.8 uA and no voltage across R4, bias_startup bench, same on the
schematic) and took 18 us at tt_3v3_27c on the layout. With both pnpMPA
diodes off, nodes A and B sit on equal resistors, so the OTA sees no
difference and holds any current there. The cold Vbe of 0.875 V let that
plateau reach about 12 uA a branch, exactly where the start-up released.

A PMOS copy of the reference (M37, 0.5 um / 6 um) now puts about 0.5 uA into
node A alone. On the plateau, and from zero current, this lifts A 25 mV
above B, far beyond the OTA's offset, so the loop climbs until the diodes
conduct. The current-sensing start-up is no longer needed and was removed,
which also took a high-gain comparator node out of every operating point
(section 14). At the operating point the injection raises ibf by 1.2%,
which R0 takes back (1.114 kohm). The start-up settles in about 2 to 3 us
at the five corners (bias_startup bench, schematic and extracted).

With the cell extracted the bandgap loop kept only 60.3 degrees at
ff_3v6_m40c_wcs (bgloop bench), so its OTA output capacitor went from 2 pF
to 3 pF, which gives 68.5 degrees at ff_3v6_m40c and 76.3 degrees at
ss_3v0_85c (bgloop, extracted).

14 Operating points lost with the bias drawn
============================================

With the bandgap in hb_bias and the drawn cells extracted, the function and
testmode benches found no operating point at ff_3v6_m40c_wcs and
fs_3v0_m40c (gmin stepping, source stepping and the transient fallback all
failed), and in the first whole run of signoff/hogback.toml six benches fell
back to a transient operating point, even at tt_3v3_27c. Changing the shunt
that signoff adds from each node to ground (1 Tohm, 100 Gohm, 10 Gohm or
1 Gohm) moved the failures from corner to corner without removing them.

Three changes were kept. The shunt is 1 Gohm, at most 3.6 nA from a node
against 12.5 uA in the bandgap's OTA branches. The bandgap's current-sensing
start-up, a comparator node swinging rail to rail on a few microamperes, was
removed (section 13). Every bench that instantiates hb_bias starts Newton
from typical bias voltages (spice/bias_nodeset.spice), which only guides the
first iteration. With them the ac and bgloop operating points converged at
fourteen and fifteen of the fifteen corners (signoff sim, op decks).

The second whole run still fell back to a transient operating point in
mismatch samples of the ac and offset benches and in cmloop at ss_3v0_85c,
all with hb_bias extracted. With hb_bias from its schematic and every other
drawn cell extracted, the same cmloop run and 8 offset samples converged by
gmin stepping (signoff sim). The whole amplifier therefore simulates hb_bias
from its schematic, while signoff/hb_bias.toml signs off its layout (DRC,
LVS and its start-up row, extracted). The cause in the extracted netlist was
not found, and the item stays in signoff/pending.

15 Operating points lost with hb_bias extracted
===============================================

With hb_bias extracted, 22 of 199 operating points at the five locked
corners fell back to ngspice's transient operating point (signoff sim, ac
with its 8 mismatch samples, offset with up to 30, cmloop, every drawn cell
extracted), against none with hb_bias from its schematic. Newton failed
from the start in both netlists, and dynamic gmin stepping stalled near a
node conductance of 5.2e-7 S. Ramped by hand as a node shunt at
ss_3v0_85c, the constant-gm core sat almost off at 1.7 Mohm (0.3 mV across
its resistor, start-up node at 0.77 V) and ran at 2.1 Mohm (65 mV): the
continuation had a fold where the core's off state vanished. The schematic
crossed that fold by a lucky step size, and the extracted netlist converged
too once its capacitors, inert at DC, were deleted. The extraction's
fingers, junctions and dummies did not cause the failure, and only changed
which runs met the fold.

The start-up pull-up M16 gave 0.68 uA at ss_3v0_85c, less than the
leakage that gmin stepping puts on the start-up node, so the core had an off
state all through the first steps. At 2 um / 4 um it gives 2.5 uA, and the
core current rises smoothly as the shunt is ramped from 300 kohm to
3 Mohm. ib1 and ibf did not move (1e-9 V at ss_3v0_85c, schematic
operating point), because M17 still holds the start-up node at 24 mV. On
the same benches, with the offset samples cut short, none of 105 operating
points fell back (signoff sim, hb_bias extracted). The whole amplifier now
simulates hb_bias extracted, and make crossed met every row at the ten
crossed corners with no transient operating point in any log.

16 Stage 3's level held to the wrong invariant
==============================================

Stage 3's input level was held as a drop from vdd, as the plan first asked,
and its margin rows judged the nominal point alone. Stage 3's headroom
window has its bottom edge fixed to vss (the tails' Vgs and Vdsat) and its
top edge at the output trough, which follows vdd through hb_cmfb's switch
replica. At the cold corners the top edge lay 0.17 V above the level
(nominal pair margin 0.173 V at ff_3v6_m40c_wcs), and over 30 mismatch
samples of seed 7 the pair margin fell to 0.101 V there (sigma 38.5 mV) and
the tail margin to 0.147 V at ss_3v0_85c_bcs (signoff sim, headroom, every
drawn cell extracted).

The spread had three parts (30 samples, ff_3v6_m40c_wcs, schematic): the
output level's sigma of 35.6 mV, of which the reference shift I R3 gave
26.5 mV and the error amplifier's offset 18.3 mV, and the level drop's
16 mV. The shift came from a 4u/1u diode and a 1.6u/1u copy. Their unequal
widths set a ratio of 0.51 at -40 C and 0.43 at 85 C, so the shift fell
16% from cold to hot and moved the output level the wrong way: down where
the pair margin was smallest and up where the switch overdrive was
smallest.

Fix: the diode, the shift's copy and the PMOS tail's bias in hb_cmfb are
drawn from one 2 um unit at L = 2 um (8, 4 and 4 units), so the ratio is
0.5 at every temperature. A first version at L = 4 um raised the diode's
Vgs to 1.33 V and put hb_bias's cascode M10, which feeds it, in triode at
ss_3v0_m40c (Vsd - Vdsat -3 mV, schematic); at L = 2 um it keeps 0.26 V
there and 0.20 V at ss_3v0_85c_bcs, and the headroom bench gained gauges
and a row on hb_bias's two cascoded copies. The shift resistor went from
86.785 um to 76.4 um. The error amplifier's mirror went from 4u/1u to 8u/2u, and stage
3's steered tails went from 35 um to 50 um wide, which lowers their Vdsat
from 0.40 V to about 0.33 V at ss_3v0_85c_bcs. Every level is still a drop
from vdd. Stage 3's margin rows now hold every one of the run's 8 mismatch
samples at each corner.

17 Stage 3's gain drift with temperature
========================================

The nominal gain spanned 22.62 to 24.09 dB over the fifteen corners (make
crossed, every drawn cell extracted), and 3 of 30 mismatch samples at
ss_3v0_85c_bcs fell under 22.5 dB. A fit over the fifteen corners
(schematic, ac at 1 MHz) gave the whole gain +6.7% per volt, -3.9% per
100 K, +2.4% per resistor corner step and +1.4% per process step. Stage 3
alone lost 3.1% per 100 K. Its current is nearly fixed by the switch
replica, so its gm fell 25% from -40 to 85 C with the mobility, and a
return difference of about 9 passed a ninth of that to the gain. Stages 1
and 2 hold gm R through the constant-gm core. Their supply dependence
(+3.7% and +3.4% per volt) comes from the body effect, as their sources
rise with vdd, and from the output conductance of stage 1's tail.

Fix: stage 3's degeneration is two rppd halves (2u/4.86u) around an rhigh
resistor (10u/1.71u, about 250 ohm, 16% of R3). rhigh has -2300 ppm/K
against rppd's +170 ppm/K, so RL3/R3 rises when hot, against the fall of
gm3. Its +/-25% corner spread against rppd's +/-10% makes RL3/R3 fall at
high sheet, against the rise of F3 there. R3 carries no DC, so rhigh's
flicker noise does not appear. The fit now gives +6.4% per volt, -0.3% per
100 K, +0.9% per resistor step and +1.6% per process step (schematic). The
nominal gain spans 23.10 to 23.96 dB (schematic). Magic writes an rhigh
without its nSD layer, so layout/extblock.py adds nSD over every resistor
drawn by the kit's rhigh generator. The rhigh and rppd parts of R3 stand
1.5 um apart, because at the loads' 0.6 um their marking layers met and
the kit's rules read the heads as the wrong resistor.


18 Power-up transient stopped on its time step
==============================================

After the repair of sections 16 and 17, the powerup bench's vdd-first
transient at ss_3v0_m40c stopped at 15.46 us, as vddd rose through 0.5 V,
on a time step of 2.5e-20 s at stage 2's output (clean-clone .ci/run of
commit dd0212b). The same deck ran to its end with a largest step of 10 ns
in place of 20 ns, or with ngspice's truncation tolerance trtol at 3 in
place of its default 7, and did not with more Newton iterations a time
point (itl4 50 or 100) or with the trapezoidal method. Fix: the bench sets
trtol=3, which holds the step tighter to the truncation error. Both supply
orders then settled at the five locked corners and at ss_3v0_85c_bcs,
ff_3v0_85c_wcs, fs_3v0_m40c and ss_3v6_m40c (signoff sim, powerup, every
drawn cell extracted).

The clean-clone run before it, of commit 764caea, had shown that the
configuration's noopiter, which sends every operating point straight to
gmin stepping, also skipped the plain Newton iteration that the powerup
bench's uic transients need at their first time point; there every run
stopped at once. The powerup deck sets noopiter=0 for itself.

19 Tap off capacitance over its budget
======================================

The first drawing of hb_tap put the en and enb risers west of the
devices, so the a side's bus ran the whole cell under them. Extracted, the
a side carried 3.2 fF of wiring and about 5.7 fF in all, over the 5 fF
budget of a stage output. Fix: the risers moved east of the well tie, so
the a buses end at the devices, and the columns stayed on Metal1. The row
reads 3.99 fF at worst (signoff run of signoff/hb_tap.toml, extracted).
A vss pad on the south side only also gave an 0.23 fF more than ap; a twin
pad on the north ring evens them.

20 Level shifter slowed by its own wiring
=========================================

In the first layout of hb_levelshift the x and xb branches ran as
neighbouring full-width buses and coupled 6.3 fF, so the extracted delay
was 17.8 ns at tt_3v3_27c against 11.6 ns on the schematic. Fix: each bus
runs only between its own end connections, beside nets that are quiet or
move the same way. The coupling fell to 0.7 fF and the delay to 13.7 ns
(signoff sim, levelshift_delay, extracted). The skew capacitors of both
shifters and the detector's delay capacitor were MIM, which takes Metal5
and TopMetal1 from the assembly; they are now MOS gates of about the same
value (3/3 um NMOS and PMOS, 4/4 um PMOS), and the forced state still
holds with vddd absent at every locked corner.

21 Attenuator footers cut from their enable
===========================================

The first hb_atten gave an LVS mismatch with the three footer gates on a
net of their own. The shared mirror_row procedure ends its gate bus 0.15 um
inside the last device, and the extension to the enable pad began at the
device's edge. Fix: the extension starts 0.5 um inside the bus.

22 Top-level vias lost in the macro's GDS
=========================================

The first macro extraction found the vdd of hb_bias, hb_cmfb and the level
shifters cut from the rings, though Magic's database held every via stack
(checked with select area and what). Magic's hierarchical GDS output had
left out the cuts of some top-level vias that lie over the read-only cells,
and only those over a few cells survived. Fix: layout/hogback.tcl turns the
hierarchical output off (cif *hier write disable) before gds write, and
every via is written.

23 Supply ring drawn 0.8 um wide
================================

The macro's ring width was kept in a variable named ring_w, which the
shared drawing procedures set again to 0.8 um for the cells' guard rings.
The rings came out 0.8 um wide and missed the supply stubs that end 1.5 um
inside the edge, so several cells' vdd stayed open in LVS. Fix: the
macro's own name, supply_ring.

24 Enable wires shorted at their corners
========================================

After the first fixes the macro's LVS still found en_test and enb_test as
one net, and the test bus's busn topvias on the enable tracks. A wide wire
ends in a square half its width beyond the corner point, and the 2 um
vertical of enb_test reached the track of en_test that crosses above it.
The bus's topvia pads, 1.8 um of Metal5, also sat on the lowest enable
track. Fix: the enable tracks moved 0.4 um apart at the west corner and
above the bus's topvias, which moved down with the bus lines. The macro's
LVS then matched (signoff extract).

25 TopMetal1 enclosure of the top vias
======================================

The macro's first DRC gave 196 TV1.d errors. Magic places each TopVia1 cut
about 0.27 um inside the via's area, and the kit wants 0.42 um of
TopMetal1 around it. Fix: every top via gets a TopMetal1 pad 0.2 um larger
all round. Two vss straps 0.17 um apart on TopMetal2 (TM2.b) became one,
and the shield between the taps and the signal path moved 0.5 um from the
taps' vss strap (TM2.bR, 5 um between wide lines). The next DRC was clean.

26 Power-up transient stopped again with every leaf extracted
=============================================================

With all thirteen leaf cells extracted and the routed test logic, the
powerup bench stopped on a 2.5e-20 s step at two corners: at sf_3v6_m40c
at 0.52 us of the vdd-first run, as vdd rose through 1.5 V, and at
ss_3v0_m40c at 15.43 us, as vddd rose through 0.43 V (whole run of
signoff/hogback.toml on the tree of commit c3895b7). With the eight new
cells from their schematics both runs went through. A largest step of
10 ns in place of 20 ns cured sf_3v6_m40c but not ss_3v0_m40c. At
ss_3v0_m40c a tighter truncation tolerance (trtol 1), KLU, a smaller gmin
with a tighter abstol, and a 0.1 fF shunt capacitor on every node all
stopped at the same point, and reltol 1e-3 went through there but stopped
at sf_3v6_m40c at 15.34 us. Fix: the largest step is 10 ns and vddd rises
in 2 us in place of 1 us in both orders. Both orders then settled at the
five locked corners (signoff sim, powerup, 0.100 to 0.114 us).
