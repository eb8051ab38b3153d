.. ---------------------------------------------------------------------------
.. datasheet.rst : hogback loop amplifier datasheet
.. ---------------------------------------------------------------------------

=================================
Hogback loop amplifier datasheet
=================================

1 Description
=============

Hogback is the baseband error amplifier of one channel of a Cartesian-feedback
transmitter, a hard macro in IHP SG13G2 built from sg13_hv devices. It
amplifies the loop error by 23.5 dB from a 100 ohm source into a
double-balanced switch quad, with low input noise first. Three
source-degenerated NMOS differential stages with rppd loads are DC-coupled,
with no global feedback. Their degeneration was set by a geometric program
over the return differences F = 1 + gm Rs (Feedback Linearization of RF Power
Amplifiers, chapter 2). Stages 1 and 2 are biased from a constant-gm core
whose NMOS side is cascoded, stage 3 and the common-mode amplifier from
cascoded copies of a 50 uA reference. A bandgap current generator sets the
level of stage 3's input through a bleed in stage 2 (section 4.1). A
common-mode loop with a switch-replica reference steers part of stage 3's
tail, and part of stage 3's degeneration is an rhigh resistor that holds
its gain over temperature (section 4.2). In test mode a tester drives the input through an rppd attenuator and
reads each stage's output at DC on a differential test bus. Every cell is
drawn, and the macro is assembled from the cells and the test logic's
routed layout (section 8).

Every figure below names the run that made it and whether it is a model,
schematic or extracted figure. "Whole run" means one whole
`signoff run signoff/hogback.toml` on the sources of this release, in which
all thirteen leaf cells were simulated extracted from their layouts
(capacitance only) and the test logic as the flow's routed netlist. The
macro's own rows are simulated with the whole macro extracted (section
8.3).
Worst figures are over the five locked corners, and typical figures are at
tt_3v3_27c.

2 Pins
======

The macro has the pins below.

=============================  =========  ===========================  ==========================================
Pin                            Direction  Level                        Function
=============================  =========  ===========================  ==========================================
vdd                            supply     3.0 to 3.6 V                 analog supply, level shifters, switches
vddd                           supply     1.08 to 1.32 V               test logic
vss                            ground     0 V                          ground and substrate
inp, inn                       input      vdd/2 common mode            signal from 100 ohm per side
outp, outn                     output     set by the switch replica    signal to the mixer switch quad
iref                           input      about 1 V                    50 uA reference current, sunk
tin                            input      vdd/2 +/- 0.25 V             test stimulus
busp, busn                     output     rail to rail                 differential test bus, 100 pF a line
tclk, trst_n, tmode, tsel1:0   input      vddd                         test controls, tclk at most 20 MHz
=============================  =========  ===========================  ==========================================

trst_n is pulled low inside the macro, so an open pin holds the test logic
in normal mode.

3 Operating conditions and corners
==================================

The amplifier is specified for 3.0 to 3.6 V on vdd and -40 to 85 C. It is
simulated at the five corners below.

===========  =======  ========  =====  ======  ======  ======================================
Corner       Devices  Passives  vdd    vddd    Temp    Reason
===========  =======  ========  =====  ======  ======  ======================================
tt_3v3_27c   tt       typical   3.3 V  1.2 V   27 C    typical
ss_3v0_m40c  ss       wcs       3.0 V  1.08 V  -40 C   slow and cold
ss_3v0_85c   ss       wcs       3.0 V  1.08 V  85 C    least headroom, highest noise
ff_3v6_m40c  ff       bcs       3.6 V  1.32 V  -40 C   highest gm, least common-mode margin
sf_3v6_m40c  sf       typical   3.6 V  1.08 V  -40 C   worst supply pair for the level shifters
===========  =======  ========  =====  ======  ======  ======================================

The locked corners pair slow devices with high-resistance passives and fast
devices with low-resistance ones. The ten corners below cross them within the
same ranges. They are run outside CI by `make crossed` (sweeps/crossed.toml),
every transistor bench once at each, with the gain also over the 8 mismatch
samples of its row. Section 4 gives the results.

===============  =======  ========  =====  ======  ======  ==========================================
Corner           Devices  Passives  vdd    vddd    Temp    Crossing
===============  =======  ========  =====  ======  ======  ==========================================
ss_3v0_m40c_bcs  ss       bcs       3.0 V  1.08 V  -40 C   slow and cold, low-resistance passives
ss_3v6_m40c      ss       wcs       3.6 V  1.32 V  -40 C   slow and cold at the high supply
ss_3v0_85c_bcs   ss       bcs       3.0 V  1.08 V  85 C    slow and hot, low-resistance passives
ff_3v0_85c       ff       bcs       3.0 V  1.08 V  85 C    fast and hot at the low supply
ff_3v0_85c_wcs   ff       wcs       3.0 V  1.08 V  85 C    the same, high-resistance passives
ff_3v6_m40c_wcs  ff       wcs       3.6 V  1.32 V  -40 C   fast and cold, high-resistance passives
fs_3v0_m40c      fs       typical   3.0 V  1.32 V  -40 C   fast NMOS, slow PMOS, cold
sf_3v0_85c       sf       typical   3.0 V  1.08 V  85 C    slow NMOS, fast PMOS, hot
tt_3v3_27c_wcs   tt       wcs       3.3 V  1.2 V   27 C    typical devices, high-resistance passives
tt_3v3_27c_bcs   tt       bcs       3.3 V  1.2 V   27 C    typical devices, low-resistance passives
===============  =======  ========  =====  ======  ======  ==========================================

4 Electrical characteristics
============================

The table below gives the rows of the specification from the whole run
(SIGNOFF PASS, every row met, in the `.ci/run` of commit fb0262c, all
thirteen leaf cells extracted). The
mismatch rows draw 8 fixed seeds a corner, and the offset 30. The IM3 rows
hold 0.8 V p-p of composite differential output, 0.4 V p-p a tone.

======================================  ===================  ==================  ====================  ==================
Parameter                               Limit                Typical             Worst                 Corner
======================================  ===================  ==================  ====================  ==================
Gain, source to load, 1 MHz             22.5 to 24.5 dB      23.60 dB            23.29 to 23.85 dB     ss_3v0_85c, ff
Gain over mismatch, 40 samples          22.5 to 24.5 dB      sigma 0.079 dB      23.16 to 23.95 dB     ss_3v0_85c, ff
-3 dB bandwidth                         at least 30 MHz      54.0 MHz            48.0 MHz              ss_3v0_85c
Input noise density, 1 MHz              at most 8 nV/rtHz    3.96 nV/rtHz        4.66 nV/rtHz          ss_3v0_85c
IM3, 4.9 and 5.1 MHz, 0.8 V p-p         at most -45 dBc      -54.3 dBc           -51.5 dBc             ss_3v0_m40c
Gain in transient, 0.8 V p-p            22.5 to 24.5 dB      23.50 dB            23.20 to 23.74 dB     ss_3v0_85c, ff
Common-mode loop phase margin           at least 55 deg      68.1 deg            63.9 deg              ff_3v6_m40c
Supply current, reference excluded      at most 5 mA         4.46 mA             (typical only)
Power-up settling, both orders          at most 10 us        0.100 us            0.114 us              ss_3v0_85c
Test-mode gain error                    at most 0.3 dB       0.010 dB            0.015 dB              ss_3v0_m40c
Offset sigma (stretch)                  at most 1.5 mV       0.99 mV             (typical only)
======================================  ===================  ==================  ====================  ==================

The design margins below are the project's own rows, from the headroom,
level, bgloop and powerup benches of the same run (the load held at the
crest and trough of +/-0.4 V for the margins; stage 3's margins over the
8 mismatch samples of each corner as well as the nominal point).

======================================  ===================  ==================  ====================  ==================
Parameter                               Limit                Typical             Worst                 Corner
======================================  ===================  ==================  ====================  ==================
Pair Vds - Vdsat, any stage             at least 0.1 V       0.289 V             0.258 V (stage 3)     ss_3v0_85c
Tail Vds - Vdsat, any stage             at least 0.1 V       0.414 V             0.229 V (stage 1)     ss_3v0_85c
Stage 3 pair, over mismatch             at least 0.15 V      sigma 21.4 mV       0.218 V               ss_3v0_m40c
Stage 3 tails, over mismatch            at least 0.15 V      sigma 13.6 mV       0.235 V               ss_3v0_85c
hb_bias cascodes M8 and M10             at least 0.1 V       0.595 V             0.203 V               ss_3v0_85c
Load switch overdrive at the crest      at least 0.15 V      0.385 V             0.346 V               ff_3v6_m40c
Level drop, vdd to stage 3's input      1.204 to 1.471 V     1.337 V             1.310 to 1.344 V      ss_3v0_m40c, ff
Bandgap loop phase margin               at least 60 deg      73.2 deg            69.1 deg              ff_3v6_m40c
Power-up output, offset cancelled       at most 1 dB         0.024 dB            0.032 dB              ss_3v0_m40c
======================================  ===================  ==================  ====================  ==================

Figures 1 and 2 show the gain, phase and input noise density at the five
corners (whole run, every leaf cell extracted).

.. figure:: gain_phase.png

   Figure 1. Gain and phase from the source to the load.

.. figure:: input_noise.png

   Figure 2. Input-referred noise density, source noise excluded.

The ten crossed corners of section 3 are run by `make crossed`. On commit
37df8c2 it met every row at each of them with the five drawn cells
extracted, and no operating point fell back to a transient solution. It
was not run again after the repair of stage 3's window and gain (sections
4.1 and 4.2); the fifteen-corner figures there come from the headroom,
level and ac benches run one corner at a time (signoff sim, every drawn
cell extracted, commit 6b5392e).

4.1 Stage 3's input level and headroom
--------------------------------------

Stage 3's input sits below vdd by R0's drop and by the drop of stage 2's
loads. hb_bias makes ibf from a bandgap current generator, a Banba cell of
two pnpMPA diodes (1:8) and rppd resistors around an OTA, so ibf is about
1.23 V over an rppd resistance. A small current from the reference into
one diode node alone starts it. Stage 2 sinks 45 (ibf - 0.4 ib2) from R0,
which over-cancels the constant-gm ib2 by the drop of its loads, so the
whole drop follows ibf times a ratio of rppd resistors.

Stage 3's headroom window has its bottom edge fixed to vss (the Vgs of its
pair and the Vdsat of its tails) and its top edge at the output trough,
which follows vdd through hb_cmfb's switch replica. Every level stays a
drop from vdd, and the window is widened where it is narrow. hb_cmfb's
shift below the replica is a copy of the reference drawn from one unit
device (diode eight units, copy four), so it holds its ratio over
temperature, and its resistor is 20 kohm: the output level stands about
0.1 V higher at the cold corners than before, where the pair margin was
smallest. Stage 3's steered tails are 50 um wide, for a Vdsat near 0.33 V
at ss_3v0_85c_bcs. The table gives the drop, the smallest margins of stage
3 and stage 2 at the crest and trough of 0.8 V p-p at the load, the switch
overdrive at the crest and the gain at the fifteen corners.

===================  ======  ============  ============  ============  ============  =========  ========
Corner               Drop    Stage 3 pair  Stage 3 tail  Stage 2 pair  Stage 2 tail  Switch     Gain
===================  ======  ============  ============  ============  ============  =========  ========
tt_3v3_27c           1.337   0.289         0.561         0.373         0.820         0.385      23.60 dB
ss_3v0_m40c          1.310   0.267         0.289         0.265         0.760         0.388      23.33 dB
ss_3v0_85c           1.326   0.258         0.245         0.440         0.393         0.382      23.29 dB
ff_3v6_m40c          1.344   0.354         0.902         0.299         1.258         0.346      23.85 dB
sf_3v6_m40c          1.336   0.298         0.799         0.356         1.219         0.393      23.61 dB
ss_3v0_m40c_bcs      1.311   0.362         0.266         0.346         0.629         0.287      23.25 dB
ss_3v6_m40c          1.333   0.252         0.768         0.349         1.247         0.439      23.55 dB
ss_3v0_85c_bcs       1.321   0.348         0.233         0.545         0.228         0.281      23.06 dB
ff_3v0_85c           1.336   0.322         0.360         0.414         0.370         0.330      23.41 dB
ff_3v0_85c_wcs       1.338   0.222         0.365         0.316         0.527         0.440      23.64 dB
ff_3v6_m40c_wcs      1.344   0.248         0.906         0.219         1.384         0.459      23.92 dB
fs_3v0_m40c          1.319   0.308         0.384         0.208         0.800         0.355      23.51 dB
sf_3v0_85c           1.328   0.273         0.264         0.458         0.350         0.371      23.28 dB
tt_3v3_27c_wcs       1.337   0.238         0.563         0.332         0.886         0.441      23.68 dB
tt_3v3_27c_bcs       1.337   0.340         0.557         0.423         0.741         0.330      23.53 dB
===================  ======  ============  ============  ============  ============  =========  ========

Drops, margins and overdrives are in volts. Over the fifteen corners the
drop stays within 1.310 to 1.344 V, 2.1% under and 0.5% over its typical
value; stage 3 keeps at least 0.222 V (pair, ff_3v0_85c_wcs) and 0.233 V
(tail, ss_3v0_85c_bcs), stage 2 at least 0.208 V (pair, fs_3v0_m40c) and
0.228 V (tail, ss_3v0_85c_bcs), and the switch overdrive is at least
0.281 V (ss_3v0_85c_bcs). hb_bias's cascodes M8 and M10, which feed the
diodes of stage 3 and hb_cmfb, keep at least 0.203 V (ss_3v0_85c).

Over 30 mismatch samples of seed 11, a seed that no row uses (signoff sim,
headroom, every drawn cell extracted), stage 3's pair margin is at least
0.191 V at ff_3v6_m40c_wcs (sigma 25.1 mV), 0.218 V at ss_3v0_m40c (sigma
22.4 mV) and 0.313 V at ss_3v0_85c_bcs, and its tail margin at least
0.868, 0.254 and 0.198 V there (sigma 18.6, 17.0 and 13.5 mV). Stage 2
keeps at least 0.159 V (pair, ff_3v6_m40c_wcs) and 0.202 V (tail,
ss_3v0_85c_bcs), the switch overdrive at least 0.266 V and hb_bias's
cascodes at least 0.189 V (ss_3v0_85c_bcs). Before the repair the same
kind of run (seed 7) gave a pair margin of 0.101 V at ff_3v6_m40c_wcs
(sigma 38.5 mV). The generator's loop keeps 69.1 to 76.7 degrees of phase
margin (bgloop bench, whole run of commit dc2d94f).

The bandwidth is smallest at ss_3v0_85c, 48.1 MHz (ac, cells extracted).
Capacitance added on each of outp and outn lowers it by about 19 MHz per
pF (47.1 MHz with 50 fF, 46.2 MHz with 100 fF, 45.3 MHz with 150 fF), so
about 165 fF a side, the macro's own output wiring and taps included,
takes the worst corner to the drawn macro's 45 MHz floor (signoff sim, ac
with capacitors on outp and outn, ss_3v0_85c, the five signal-path cells
extracted). With the whole macro extracted the bandwidth is 46.8 MHz at
ss_3v0_85c (section 8.3).

4.2 Gain over the crossed corners
---------------------------------

Over the fifteen corners the nominal gain spans 23.06 dB (ss_3v0_85c_bcs)
to 23.92 dB (ff_3v6_m40c_wcs), inside the aim of 23.0 to 24.0 dB (table of
section 4.1). Over 30 mismatch samples of seed 11 (signoff sim, ac, every
drawn cell extracted) it lies within 22.92 to 23.13 dB at ss_3v0_85c_bcs
(sigma 0.056 dB) and within 23.72 to 24.04 dB at ff_3v6_m40c_wcs (sigma
0.092 dB), inside the aim of 22.7 to 24.3 dB.

A fit of each stage's gain over the fifteen corners (signoff sim, one ac
point at 1 MHz, schematic) gave, before the repair, +6.7% per volt of
supply, -3.9% per 100 K, +2.4% per step of resistor corner and +1.4% per
step of process for the whole gain. Stage 3 alone lost 3.1% per 100 K: its
current is nearly fixed by the switch replica, so its gm fell 25% from -40
to 85 C with the mobility, and its return difference of about 9 passed a
ninth of that. Stages 1 and 2 rise 3.7% and 3.4% per volt, by the body
effect as their sources rise with vdd and by the output conductance of
stage 1's tail. Three attempts were made.

1. PMOS cascodes on the core's ib1 and ib2 outputs, which hold those
   copies at the Vsd of the core's diode, against the supply dependence of
   stages 1 and 2. The nominal range moved from 22.63 to 24.17 dB to 22.59
   to 24.14 dB (signoff sim, ac, fifteen corners, schematic), so the supply
   dependence does not come from those outputs, and the cascodes were taken
   out again.
2. The allocation program on a new characterisation of the stages, with
   the corner-spread bound tightened. It reports a bound of 0.030 as
   infeasible (best reachable 1.043 times the bound, with linearity and
   spread binding), so under the linearity bound it can lower the spread
   sum by at most 13%, about 0.04 dB a side. The crossed spread comes from
   the correlated dependence on temperature and sheet above, which the
   program's per-stage sensitivity 1/F (Feedback Linearization of RF Power
   Amplifiers, section 2.2) does not hold.
3. Stage 3's degeneration as two rppd halves (2u/4.86u) around an rhigh
   resistor (10u/1.71u, about 250 ohm of 1.58 kohm). rhigh's -2300 ppm/K
   against rppd's +170 ppm/K lets RL3/R3 rise when hot, against gm3, and
   its +/-25% corner spread against +/-10% lets RL3/R3 fall at high sheet,
   against F3. R3 carries no DC, so rhigh's flicker noise does not
   appear. The fit now gives +6.4% per volt, -0.3% per 100 K, +0.9% per
   resistor step and +1.6% per process step (schematic), and the figures
   above. This attempt is built.

The kit's corners move the rhigh and rppd sheets together; its statistical
library varies them apart. A full corner-to-corner swing of rhigh against
rppd moves the gain by about 0.5 dB: 22.58 dB with rhigh at 1700 ohm/sq and
rppd at its bcs sheet at ss_3v0_85c_bcs, 24.49 dB with rhigh at 1020
ohm/sq and rppd at wcs at ff_3v6_m40c_wcs (signoff sim, ac, extracted). No
row holds that case.

5 Behavioural model
===================

The model (hogback/model.py) cascades each stage's closed-loop gain, cubic
coefficient, pole and output noise, each obtained from its open-loop value
through its return difference, with the parameters simulated by block benches
at the same corner. The table below gives its figures from the model bench of
the whole run. The noise error is the model against the whole amplifier's
.noise at 1 MHz.

=============  =========  ======================  ==================  ================  =========================  ===================  ===================
Corner         Gain (dB)  Noise, 1 MHz (nV/rtHz)  Transistors, 1 MHz  Noise error (dB)  Noise 0.1-20 MHz (uV rms)  IM3 0.8 V p-p (dBc)  SFDR 0.2 V p-p (dB)
=============  =========  ======================  ==================  ================  =========================  ===================  ===================
tt_3v3_27c     23.60      3.96                    3.96                0.009             17.7                       -55.2                76.9
ss_3v0_m40c    23.32      3.76                    3.76                0.006             16.8                       -52.4                74.2
ss_3v0_85c     23.29      4.65                    4.66                0.011             20.8                       -57.3                79.1
ff_3v6_m40c    23.85      3.26                    3.27                0.007             14.6                       -53.9                75.6
sf_3v6_m40c    23.61      3.53                    3.53                0.006             15.8                       -53.4                75.1
=============  =========  ======================  ==================  ================  =========================  ===================  ===================

The model's noise is built from each stage's simulated output noise, so the
agreement at 1 MHz checks the cascade and its referral to the input rather
than an independent noise prediction. Its integrated noise treats each
stage's 1 MHz density, flicker included, as white up to the stage's own
pole, so it counts the flicker of 1 MHz over the whole band. Integrated from
0.1 to 20 MHz it reads 0.86 to 1.08 dB above a transistor .noise integration
(17.9 against 16.1 uV rms at tt_3v3_27c, model bench against the noise
bench, schematic). The model keeps only the cubic term of
each stage, so its IM3 at 0.8 V p-p is optimistic by 0.6 to 1.3 dB against
the transistors (whole run). Figure 3 shows the
model's IM3 against output level with the transistor figures at 0.8 V p-p.

.. figure:: im3.png

   Figure 3. IM3 against output level, model curves and transistor points.

6 Test mode
===========

The test logic decodes the settings below. Inputs pass two-flop
synchronisers on tclk, and any change first turns both input switches and
every tap off for one tclk cycle. The attenuator runs whenever the normal
input is off, and a weak rppd hold (about 150 kohm a side) keeps the
amplifier's inputs at vdd/2 during that cycle.

=====  =====  ==================  ========================
tmode  tsel   Input switch on     Tap on the bus
=====  =====  ==================  ========================
0      any    normal              none
1      00     test (attenuator)   tap0, amplifier input
1      01     test                tap1, stage 1 output
1      10     test                tap2, stage 2 output
1      11     test                tap3, stage 3 output
=====  =====  ==================  ========================

The tester reads the differential bus at tin = vdd/2 - 0.25 V and
vdd/2 + 0.25 V for each tap. Differences cancel every offset, each stage gain
is the ratio of successive tap differences, and the overall gain is tap3
over tap0. In the whole run this gain differs from the normal-mode gain by
at most 0.015 dB. Bursts of tclk at 10 MHz were used, and the bus was read
5 us after each change (9 us for tap0).

The test logic was taken through the kit's stock OpenROAD flow at its slow
and fast corners with a 5% derate and tclk at 20 MHz. The flow bench of the
whole run gives no routing or antenna violation, and a worst slack of 0.391 ns at the
slow corner and 0.121 ns at the fast corner, hold in both cases (setup
slack is about 39 ns).

7 Power-up
==========

The amplifier settles within 0.114 us of vdd reaching 90% in either supply
order, with trst_n left open (whole run; slowest at ss_3v0_85c). The bench
holds vddd off for 15 us after vdd and raises it in 2 us, then raises
vddd first. Before the
repair of stage 3's window the bandgap in hb_bias set the slowest corner,
0.99 us at ss_3v0_m40c (whole run of commit 2b65690). While vddd is absent the level
shifters hold the normal-mode state, and every flip-flop of the test logic is
cleared by trst_n. Figure 4 shows both orders at tt_3v3_27c.

.. figure:: powerup.png

   Figure 4. Output common mode and differential output at power-up.

8 Layout
========

Every cell is drawn in Magic, one short script a cell on shared drawing
procedures, and signed off on its own with DRC (the kit's KLayout deck),
LVS (Magic and netgen) and one row that its capacitance-only extraction
can move. The macro is assembled from the cells' GDS and the test logic's
routed GDS by one more script, and signed off as a drawn block of its own.

8.1 Cells
---------

The table below gives each cell's area and row, from the `signoff run` of
each cell's configuration in the `.ci/run` of commit fb0262c (extracted,
the five locked corners, SIGNOFF PASS each).

================  =========  ================================================  ===================  ==========================
Cell              Area       Row                                               Limit                Worst, extracted
================  =========  ================================================  ===================  ==========================
hb_stage1         8501 um2   input-referred stage noise, 1 MHz                 at most 7.0 nV/rtHz  3.64 nV/rtHz, ss_3v0_85c
hb_stage2         11854 um2  pole driving hb_stage3                            at least 120 MHz     252.7 MHz, ss_3v0_85c
hb_stage3         4204 um2   bandwidth from stage 2's outputs to the load      at least 60 MHz      65.2 MHz, ss_3v0_85c
hb_cmfb           15011 um2  common-mode loop phase margin                     at least 60 deg      63.9 deg, ff_3v6_m40c
hb_bias           35471 um2  start-up of ib1 and ibf from a supply ramp        at most 10 us        2.90 us, ss_3v0_85c
hb_inswitch       1635 um2   common-mode step on stage 1's input as it opens   at most 200 mV       27.9 mV, ss_3v0_m40c
hb_tap            360 um2    off capacitance on a stage output                 at most 5 fF         3.99 fF, ss_3v0_85c
hb_atten          9823 um2   settling within 40 uV after its enable            at most 0.5 us       0.162 us, ss_3v0_85c
hb_levelshift     937 um2    delay into the input switch's gates               at most 50 ns        21.1 ns, ss_3v0_85c
hb_levelshift_on  937 um2    delay into the input switch's gates               at most 50 ns        21.7 ns, ss_3v0_85c
hb_supplyok       872 um2    vddd falling to vddd_ok below vdd/2               at most 600 ns       524.5 ns, ss_3v0_85c
hb_pulldown       560 um2    released trst_n pulled below 0.2 V                at most 500 ns       9.87 ns, ss_3v0_85c
hb_inhold         2018 um2   step left on stage 1's input after the break      at most 200 mV       42.8 mV, sf_3v6_m40c
================  =========  ================================================  ===================  ==========================

The limits of the test network's rows come from its use. The common-mode
step moves stage 1's tail node one for one, and 200 mV keeps the tail
saturated (0.24 V of margin at ss_3v0_85c). 5 fF a stage node is the
plan's budget for an off tap. The attenuator must settle to a tenth of the
test gain's 0.3 dB on a 12.5 mV reading long before tap 0 is read. A
shifter must switch within one tclk period at 20 MHz, so that the break
cycle opens the old switch before the new one closes. The detector must
force the shifters before vddd falls to about 0.4 V, below which the
logic's outputs are no longer valid, and reset must hold before the
detector hands the shifters to the logic.

The two level shifters are one schematic and one script, netlisted and
drawn twice with the forced state set by a variable. Their skew capacitors
and the detector's delay capacitor are MOS gates, because MIM capacitors
take Metal5 and TopMetal1, which every cell leaves to the assembly. Every
new cell's port is a Metal4 pad on its edge (or a Metal4 strip across it)
for a via from Metal5. Figures 5 to 17 show the cells.

.. figure:: hb_stage1_layout.png

   Figure 5. hb_stage1.

.. figure:: hb_stage2_layout.png

   Figure 6. hb_stage2.

.. figure:: hb_stage3_layout.png

   Figure 7. hb_stage3.

.. figure:: hb_cmfb_layout.png

   Figure 8. hb_cmfb.

.. figure:: hb_bias_layout.png

   Figure 9. hb_bias.

.. figure:: hb_inswitch_layout.png

   Figure 10. hb_inswitch.

.. figure:: hb_tap_layout.png

   Figure 11. hb_tap.

.. figure:: hb_atten_layout.png

   Figure 12. hb_atten.

.. figure:: hb_levelshift_layout.png

   Figure 13. hb_levelshift.

.. figure:: hb_levelshift_on_layout.png

   Figure 14. hb_levelshift_on.

.. figure:: hb_supplyok_layout.png

   Figure 15. hb_supplyok.

.. figure:: hb_pulldown_layout.png

   Figure 16. hb_pulldown.

.. figure:: hb_inhold_layout.png

   Figure 17. hb_inhold.

8.2 Macro
---------

The macro is 385 um by 484 um, 0.186 mm2, against the plan's budget of
0.15 mm2: it is 24% over. Its cells take 0.108 mm2 (hb_bias alone 0.035
mm2, with its bandgap generator, and the test logic's flow die 0.009
mm2), so the rings, channels and the empty area east of the level
shifters take the rest. The signal flows west to east on one axis, about
which each stage (turned by 90 degrees) and each differential pair of
wires lies mirrored. hb_bias and hb_cmfb lie south of the stages, the
attenuator and the test input switch south-west, the normal input switch
and the hold west, the taps and the test bus north of the stages, and the
digital island (test logic, the six level shifters, the supply detector
and the pull-down) north-west above the bus. Figure 18 shows the macro.

.. figure:: hogback_layout.png

   Figure 18. The hogback macro, 385 um by 484 um.

Each inter-cell wire is drawn from one table of explicit wires on Metal5
and TopMetal1 and enters a cell through a via stack at a point of its
port's own wiring. The assembly script sums each route's resistance from
its drawn width and length and the kit's sheet resistance, and stops when
one is over its budget: 2 ohm a side from the input pins through the
normal input switch to stage 1 (1.53 ohm on inp, 1.27 ohm on inn), 20 ohm
on every other route (19.7 ohm at most, on the test switch's enable). vdd
is on TopMetal1 and vss on TopMetal2, each a ring inside the edge with
straps to the cells. TopMetal2 vss shields lie over the enables, between
the bus and the signal path and between the bus and the island. The test
logic's pins are fixed on its east edge, facing the shifters, and the
assembly reads their centres from the flow's DEF. A LEF abstract
(build/layout/hogback.lef) is written beside the GDS.

The pins are listed below, with the centre of each pin shape in um from
the macro's lower left corner.

======  =====  ==========  ================
Pin     Edge   Layer       Centre (um)
======  =====  ==========  ================
vdd     west   TopMetal1   0.5, 103.0
vddd    north  Metal5      16.76, 483.0
vss     west   TopMetal2   0.5, 123.0
inp     west   TopMetal1   1.0, 265.67
inn     west   TopMetal1   1.0, 226.33
outp    east   Metal5      384.0, 246.6
outn    east   Metal5      384.0, 248.2
iref    south  Metal5      95.07, 1.0
tin     west   Metal5      1.0, 15.07
busp    north  Metal5      374.0, 483.0
busn    north  Metal5      370.0, 483.0
tclk    north  Metal5      110.0, 483.0
trst_n  north  Metal5      116.0, 483.0
tmode   north  Metal5      111.5, 483.0
tsel1   north  Metal5      113.0, 483.0
tsel0   north  Metal5      114.5, 483.0
======  =====  ==========  ================

vdd and vss reach the rings only through their pins. The rest of the
macro's metal is one obstruction in the LEF.

8.3 Schematic against extracted
-------------------------------

The table below gives each row at the corner where the whole run of the
`.ci/run` of commit fb0262c found it worst, from the schematics (every
cell from its schematic, no estimated wire load left in any; signoff sim
--schematic at that corner), with the thirteen leaf cells extracted (that
whole run) and, for the macro's rows, with the whole macro extracted (the
same `.ci/run`, signoff/hogback_macro.toml). Each change is against the
schematic, and a change over 5% is flagged. The rows over mismatch
samples (gain over mismatch, stage 3's margins, the offset) and the rows
of the model, the logic bench and the flow are left out, and the power-up
output error was not run on the schematic at its worst corner.

========================  ===========  ============  ====================  ====================  =======
Row                       Corner       Schematic     Leaves extracted      Macro extracted       Over 5%
========================  ===========  ============  ====================  ====================  =======
Gain, 1 MHz               ff_3v6_m40c  23.93 dB      23.85 dB (-0.3%)      23.85 dB (-0.3%)
-3 dB bandwidth           ss_3v0_85c   54.7 MHz      48.0 MHz (-12.2%)     46.8 MHz (-14.3%)     yes
Input noise, 1 MHz        ss_3v0_85c   4.92 nV/rtHz  4.66 nV/rtHz (-5.3%)  4.66 nV/rtHz (-5.3%)  yes
IM3, 0.8 V p-p            ss_3v0_m40c  -51.73 dBc    -51.46 dBc (+0.5%)
Common-mode phase margin  ff_3v6_m40c  64.52 deg     63.85 deg (-1.0%)
Test-mode gain error      ss_3v0_m40c  0.0151 dB     0.0153 dB (+1.1%)
Supply current            tt_3v3_27c   4.46 mA       4.46 mA (+0.1%)
Transient gain, typical   tt_3v3_27c   23.59 dB      23.50 dB (-0.4%)
Transient gain            ss_3v0_85c   23.29 dB      23.20 dB (-0.4%)
Power-up settling         ss_3v0_85c   0.112 us      0.114 us (+1.8%)
Power-up output error     ss_3v0_m40c  not run       0.032 dB
Level drop                ss_3v0_m40c  1.320 V       1.310 V (-0.8%)
Bandgap loop margin       ff_3v6_m40c  70.19 deg     69.07 deg (-1.6%)
Stage 1 pair margin       ss_3v0_85c   0.976 V       0.979 V (+0.2%)
Stage 1 tail margin       ss_3v0_85c   0.229 V       0.229 V (+0.1%)
Stage 2 pair margin       ss_3v0_m40c  0.258 V       0.265 V (+2.7%)
Stage 2 tail margin       ss_3v0_85c   0.390 V       0.393 V (+0.9%)
Pair margin, any stage    ss_3v0_85c   0.268 V       0.258 V (-3.9%)
Tail margin, any stage    ss_3v0_85c   0.229 V       0.229 V (+0.1%)
hb_cmfb tail margin       ss_3v0_85c   0.365 V       0.367 V (+0.5%)
hb_cmfb pair margin       ss_3v0_85c   1.282 V       1.278 V (-0.3%)
hb_cmfb mirror margin     tt_3v3_27c   0.642 V       0.645 V (+0.5%)
hb_bias cascode margin    ss_3v0_85c   0.199 V       0.203 V (+1.9%)
Switch overdrive          ff_3v6_m40c  0.344 V       0.346 V (+0.6%)
========================  ===========  ============  ====================  ====================  =======

The bandwidth falls 12% with the leaves extracted and 14% with the macro
extracted, because the schematics carry no wire load now that every cell
is drawn: stage 3's output and stage 2's output see their own wiring and
the taps only when extracted. The input noise reads 5% lower extracted
than on the schematics; the cause was not looked into.
