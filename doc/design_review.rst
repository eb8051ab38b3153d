.. ---------------------------------------------------------------------------
.. design_review.rst : review findings of the hogback amplifier
.. ---------------------------------------------------------------------------

=============================
Hogback design review record
=============================

1 Findings
==========

The architecture was reviewed before design work by reviewers who had no part
in it. They worked concrete cases by hand and reported only faults they could
show. A second reading of the plan added P1 and P2. The table below gives each
failing case, its severity, the fix as built and what covers it. The last
column says whether the covering run has been made on the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - R1
     - Fixed-copy tails let stage 1 pass 62% of the cold gm rise, so the gain
       spread over corners (about 2.5 dB) cannot fit the 2 dB window.
     - high
     - hb_bias biases stages 1 and 2 from a constant-gm core on rppd, whose
       NMOS side is cascoded and whose devices have the length and current density of both pairs.
       Stage 3 takes fixed copies. The allocation program's corner-spread
       bound (0.036) sets the degeneration.
     - Rows gain, gain_mismatch and function at every corner, the allocation
       test where the spread bound changes the answer, and row startup. All
       met in the whole signoff run with hb_stage1 extracted (gain 23.17 to
       23.76 dB, mismatch samples 22.96 to 23.80 dB). Outside CI, make
       crossed ran the same rows at ten crossed corners, all met (gain 22.75
       to 24.14 dB, lowest mismatch sample 22.525 dB at ss_3v0_85c_bcs).
   * - R2
     - A reference of vdd less a fixed rppd drop leaves an on switch of the
       quad almost cut off at the output crest at ff_3v6_m40c.
     - high
     - hb_cmfb takes its reference from a replica of the on switch (gate at
       vdd, body at vss, 20 uA) shifted down by 0.45 V in rppd, which is the
       0.2 V peak swing and 0.25 V of overdrive.
     - Rows im3 and function at ff_3v6_m40c, and project row
       switch_overdrive (headroom bench) at every corner, met on the
       schematics. The planted fault replica_body failed that row in the
       whole signoff run (crest overdrive at least 0.35 V). With hb_cmfb
       drawn it became replica_shift_length (finding M2).
   * - R3
     - Headroom checked only cold leaves stage 3 near triode at the output
       trough at ss_3v0_85c.
     - high
     - Shared common-mode resistors above the loads of stages 1 and 2 place
       their levels. The replica-set output level rises when hot.
     - Rows im3 and function at ss_3v0_85c, and the project rows of the
       headroom bench (Vds - Vdsat of each stage's pair and tails at the
       output crest and trough) at every corner. Met in the whole signoff
       run with hb_stage1 extracted (smallest margin 0.19 V).
   * - R4
     - With vddd absent the level-shifter latches keep whatever the vdd ramp
       leaves, and tap0 with tap3 on closes a loop around the amplifier.
     - high
     - hb_supplyok holds every shifter in its normal-mode state while vddd is
       below about 0.8 V, and hb_pulldown holds trst_n low.
     - Row startup: the powerup bench holds vddd off for 15 us after vdd and
       also runs the reverse order, with trst_n left open. Met at every
       corner in the whole signoff run (at most 0.11 us).
   * - R5
     - One enable for both input switches allows no cycle with both off, and
       the slow shifter edge overlaps the fast one.
     - medium
     - Separate in_norm and in_test enables, both low in the break cycle, each
       with its own shifter.
     - Row logic_bench checks the break cycle. The testmode bench prints
       enable_overlap_ns. Both ran in the whole signoff run (no failure, and
       0 ns of overlap at every corner).
   * - R6
     - The shifters' worst supply pair (3.6 V with 1.08 V, slow NMOS, fast
       PMOS, cold) was no corner.
     - medium
     - Corner sf_3v6_m40c with vddd at 1.08 V, and current-limited shifters.
     - Rows test_gain and startup at sf_3v6_m40c, both met in the whole
       signoff run.
   * - R7
     - Cold corners raise both loop gms, moving the common-mode crossover near
       the output pole, so the margin falls under 55 degrees.
     - medium
     - Crossover placed near 14 MHz at typical with 1.2 pF of cmim on vctl and
       degenerated error-pair and steered-tail devices, the sense divider
       bypassed by cmim.
     - Row cm_phase_margin at every corner, met in the whole signoff run
       (at least 64.0 degrees).
   * - R8
     - The noise budget gave stages 2 and 3 too little, and stage 3's split
       tails are differential.
     - medium
     - Budget corrected. The allocation program counts each stage's
       input-referred noise referred through the gains ahead of it.
     - Row noise at every corner, met in the whole signoff run (at most
       4.70 nV/rtHz), and row model_noise, met there at every corner (at
       most 0.011 dB).
   * - R9
     - Bounding the degeneration noise 4kT(F - 1)/gm by 4kT F/gm biases F1 low.
     - medium
     - Condensation of F - 1 into a monomial at each solve until F settles
       within 1%.
     - Allocation test of the degeneration noise against its exact value,
       which passes in the Python tests.
   * - R10
     - A configuration of kind analog for the drawn input stage could judge it
       at fewer corners than the amplifier.
     - medium
     - signoff/hb_stage1.toml includes the locked drawn.limits.toml,
       which holds the five corners of the amplifier exactly.
     - signoff's lock check compares both locked files at every run, and
       every whole-amplifier row runs with hb_stage1 extracted. Both
       configurations ran whole, and hb_stage1 passed at the five corners.
   * - P1
     - With the constant-gm core stuck at zero current, stage 1 carries no
       current while stage 2 and the common-mode loop still hold the output
       at its final state, so a powerup run with no input passes with no
       gain.
     - high
     - The powerup bench applies 10 mV of differential input in both supply
       orders and compares the settled output with 10 mV times the
       normal-mode gain of the same deck.
     - Project row startup_output (at most 1 dB), at every corner, met in
       the whole signoff run (at most 0.033 dB).
   * - P2
     - No block contained the pull-down that the pin table promises on
       trst_n, so an open pin could wake the flops in any state.
     - high
     - Leaf cell hb_pulldown on trst_n.
     - The powerup bench leaves trst_n open, and ran through in both
       supply orders at every corner in the whole signoff run.

2 Review of the revised bias
============================

Moving stage 2's tail onto the constant-gm core changed the architecture, so
the revised plan went to one reviewer who had only the specification and
that plan. The reviewer rebuilt the stages on the kit with sizes of its own
where the plan left them open, and reported the three findings below. The
reviewer found no second operating point of the core (one non-zero crossing
of its opened loop at every corner and down to a 1.5 V supply) and enough
headroom on the core's PMOS mirror.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - B1
     - At ss_3v0_m40c the core current falls by a quarter, so stage 2's
       output, which is stage 3's gate, rises while the output common mode
       is lowest. At the trough of 0.8 V p-p the stage 3 pair has 0.11 V of
       Vds against 0.18 V of Vdsat, and IM3 reaches -35.6 dBc in the
       reviewer's rebuild.
     - high
     - hb_stage2 sinks 25 (ibf - 0.4 ib2) from the node above its loads, so
       its shared resistor carries a fixed 25 ibf, and stage 3's tails are
       1.5 times wider.
     - Rows im3 at every corner and stage3_pair_margin and
       stage3_tail_margin of the headroom bench, met in the whole signoff
       run (im3 at most -51.3 dBc, margins at least 0.19 V).
   * - B2
     - The plan's headroom table did not follow its sizes. The stage 1 tail
       (160 um / 2 um at 0.94 mA) has about 0.4 V of Vdsat, not 0.2 V, and
       stage 3's tail nodes sit near 0.64 V at ss_3v0_85c, which leaves no
       room for a cascoded sink.
     - medium
     - Margins are measured, not tabulated. The headroom bench prints each
       stage's pair and tail margin at the crest and trough of the output
       at every corner. Stage 3's sinks stay simple mirrors.
     - The nine rows of the headroom bench at every corner, met in the
       whole signoff run.
   * - B3
     - The stated core sizes give 38 to 43 uA instead of 48 uA.
     - low
     - Rb and the core size were set from the simulated core. The core now
       runs four copies of ib1 with Rb of 390 ohm, and ib1 is 48 uA at
       tt_3v3_27c.
     - Characterisation run of the stages (stage currents at every corner)
       and row supply_current, met in the whole signoff run (4.18 mA).


3 Review of the built design
============================

One reviewer read every netlist, bench, measurement script and document of
the built amplifier and simulated nothing. Its first and last findings were
then run on a clean checkout. The table gives what each finding led to and
what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - V1
     - The bleed that set stage 3's input level, 25 (ibf - 0.4 ib2), was cut
       off where the constant-gm ib2 rose (0.005 uA at ss_3v0_85c_bcs), and
       stage 3's tail margin fell to 0.132 V.
     - medium
     - ibf comes from a bandgap current generator and the bleed over-cancels
       ib2, so the whole drop from vdd to stage 3's input follows a bandgap
       voltage times a ratio of rppd resistors (section 4 below, and the
       design failures record, section 12).
     - Rows level_drop and bias_loop_margin, and the headroom rows with
       stage 3's at least 0.15 V. make crossed met every row at the ten
       crossed corners on commit 37df8c2 with the five drawn cells
       extracted, and the whole run met them at the locked five (datasheet,
       section 4.1).
   * - V2
     - hb_cmfb's 100 uA PMOS tail had about 0.3 V of Vds and no bench gauged
       it.
     - medium
     - Gauges and rows cmfb_tail_margin, cmfb_pair_margin and
       cmfb_mirror_margin. The tail was in triode at every corner, so it was
       split into one source a side with the degeneration between them
       (design failures record, section 11).
     - The three rows, at least 0.28 V at fifteen corners (signoff sim,
       headroom, schematic).
   * - V3
     - The kit draws one L mismatch per instance, so an extracted stage of
       many devices averages it while a schematic stage does not.
     - medium
     - Every stage and hb_bias are drawn and simulated extracted, so each
       finger draws its own mismatch in every cell alike. The datasheet
       quotes the sigma of the extracted netlists.
     - gain_mismatch (22.95 to 23.78 dB) and offset_sigma (0.85 mV) in the
       whole run of commit 2b65690, every drawn cell extracted.
   * - V4
     - Stage 3's pair at L = 0.45 um carried 0.76 mV of the 1.14 mV offset.
     - low
     - The length stays 0.45 um. At 0.6 um (214 um wide) the offset sigma
       fell from 1.31 to 1.12 mV, and at 0.9 um to 1.10 mV (signoff sim,
       offset, tt_3v3_27c, 30 samples, schematic). With stages 1, 2 and 3
       and hb_cmfb extracted, 0.6 um left 45.3 MHz at ss_3v0_85c against
       48.0 MHz at 0.45 um (signoff sim, ac), and the 45 MHz floor of the
       drawn macro must still hold with the macro's own wiring. 1.31 mV
       meets the 1.5 mV of the stretch row.
     - Rows offset_sigma and bandwidth.
   * - V5
     - The documents called the core cascoded while only its NMOS side is.
     - low
     - The README and datasheet describe the core as built.
     - Reading.
   * - V6
     - startup_output compared (10 mV + offset) times the gain with 10 mV
       times the gain, so a 1 sigma offset alone gave 0.94 dB.
     - low
     - Measured so that the amplifier's offset cancels.
     - Row startup_output.
   * - V7
     - The model carries each stage's 1 MHz density, flicker included, flat
       to 20 MHz, so its integrated noise reads about 1 dB high.
     - low
     - The datasheet says so. A flicker term per stage waits for the model's
       next revision.
     - Model bench, integrated noise printed.

4 Review of the bandgap current generator
=========================================

The level repair changed the bias architecture, so its plan went to one
reviewer who had only the specification and that plan. The reviewer built
the generator alone on the kit and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - G1
     - Below about 0.3 V both OTA inputs sit on equal resistors, so the
       OTA's own offset picks the state. An offset of -3 mV settled at
       7.2 uA a branch instead of 28.3 uA at tt, and one mismatch sample at
       10.4 uA, where the bleed is cut off and stage 3's input rises by
       0.39 V.
     - high
     - About 0.5 uA from the reference flows into node A alone, which
       leaves no stable state short of diode conduction and starts the
       generator from zero. A current-sensing start-up with a 12 uA trip
       came first and left a plateau with both diodes off at -40 C (design
       failures record, section 13), so it was removed.
     - Row bias_startup of signoff/hb_bias.toml (at most 10 us) and row
       startup of the whole amplifier. Both run without mismatch. The
       25 mV that the injected current puts between the OTA's inputs on the
       plateau is more than 20 times the OTA's offset sigma.
   * - G2
     - With 150 fF on the OTA output the loop had 4.6 degrees of margin at
       tt and none at ff, 3.6 V, -40 C.
     - high
     - 3 pF of cmim on the OTA output.
     - Row bias_loop_margin (at least 60 degrees). 68.5 to 76.3 degrees
       with hb_bias extracted (signoff sim, bgloop, five corners).
   * - G3
     - The OTA's offset (4.1 mV sigma, mostly its 4 um / 2 um load) gave the
       level drop a 47 mV sigma against a window 16 mV wide.
     - high
     - Pair 40 um / 4 um, load 16 um / 8 um, branch sources 16 um / 4 um.
     - 12 mV sigma at tt_3v3_27c (signoff sim, level, 8 samples). Over 8
       samples stage 3's pair margin at ff_3v6_m40c_wcs reached 0.127 V
       (headroom, schematic), under the 0.15 V aim.
   * - G4
     - A 10% row on the level drop is much wider than the window that
       stage 3 needs.
     - medium
     - The level row keeps the 10% bound, and stage 3's margin rows (at
       least 0.15 V) hold the window itself at every corner.
     - Rows level_drop, stage3_pair_margin and stage3_tail_margin.
   * - G5
     - The plan's nominal drop was 4 mV above the window.
     - low
     - R0 and the generator's resistors were set from the simulated
       currents (1.341 V at tt_3v3_27c).
     - Level bench at fifteen corners.

5 Review of the drawn-macro plan
================================

One reviewer read the specification and the plan for the drawn macro and
worked its cases by hand. The macro is now assembled, and each finding is
closed below with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - M1
     - The level repair was first judged by currents within 30%, which
       still moves stage 3's level by 0.28 V.
     - high
     - The whole drop is held (finding V1).
     - As V1.
   * - M2
     - The headroom bench read stages 2 and 3 by instance name, which
       extraction renumbers, and replica_body patches only a schematic.
     - medium
     - Gauge devices for stages 2 and 3 and hb_cmfb at each device's own
       size. The replica fault is now replica_shift_length, which shortens
       hb_cmfb's shift resistor in its schematic and its layout script.
     - Headroom rows, equal to the instance reads within 1e-11 V at
       tt_3v3_27c and ss_3v0_85c (signoff sim, schematic), and read with
       the drawn cells extracted. The fault gave 0.088 V of switch overdrive
       at tt_3v3_27c (signoff sim on a patched copy, hb_cmfb extracted),
       under the row's 0.15 V.
   * - M3
     - make check ran configurations one after another.
     - medium
     - Cell configurations run side by side beside signoff/hogback.toml,
       each on one core, the macro's on two, all at a lower priority than
       the whole amplifier's run.
     - The CI time of the clean-clone run: 39 minutes for commit
       fb0262c, over the 25 minutes that CI is meant to take, because the
       whole amplifier's run alone took 36.7 minutes once the test network
       was drawn. Open.
   * - M4
     - DC leaf rows cannot move with a capacitance-only extraction, and
       input wire resistance is not extracted.
     - medium
     - Every leaf's row is a delay, settling time, injected step, off
       capacitance, pole, margin or noise that its extraction moves. The
       assembly script sums each route's resistance from its drawn size
       and stops on one over budget: 1.53 and 1.27 ohm on the input routes
       against 2 ohm, at most 19.7 ohm elsewhere against 20 ohm.
     - The thirteen leaf configurations (SIGNOFF PASS each) and the
       assembly's own stop, run at every make layout.
   * - M5
     - The flow places the logic's pins itself.
     - medium
     - The flow fixes the pins with place_pin on the block's east edge,
       facing the level shifters, and the assembly reads their centres
       from 6_final.def and stops unless it finds all eleven.
     - The flow was run three times with other die sizes and pin orders
       while the macro was built; each time the assembly took the pins
       from the DEF, and the last macro's lvs matched.
   * - M6
     - Tap enables crossed the signal path with the logic south.
     - low
     - The digital island is north-west above the test bus. The tap
       enables run east in a channel between the bus and the island under
       a TopMetal2 vss shield, and the input switches' enables run down
       the west edge and beside the normal input switch, off the stages.
     - The macro's layout (doc/hogback_layout.png) and its lvs.
   * - M7
     - hb_stage1.limits.toml stayed locked while the corner file changed.
     - low
     - signoff/hb_stage1.toml includes signoff/drawn.limits.toml, and the
       old file is gone.
     - signoff's lock check, passed.

6 Review of the drawn signal path
=================================

The drawn signal path was read as built and its headroom and gain benches
were run over 30 mismatch samples at the narrowest crossed corners. One
reviewer then broke the first repair of stage 3's level in three places
(R1 to R3 of that review, named S1 to S3 here to keep them apart from the
first table). Every finding below is closed. The repair is described in the design failures record,
sections 16 and 17; a second reviewer's findings on it are in section 7.
The 30-sample runs below use seed 11, which no row uses (signoff sim,
every drawn cell extracted, commit 6b5392e).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - L1
     - Stage 3's level is a drop fixed to vdd while only the top edge of
       its window follows vdd, so the fifteen windows overlap in a few tens
       of mV and the pair margin reaches 0.109 V over mismatch at
       ff_3v6_m40c_wcs.
     - high
     - Every level stays a drop from vdd, and stage 3's window is widened
       where it is narrow: hb_cmfb's shift is a ratio of one unit device,
       flat over temperature, with a shorter shift resistor, which raises
       the output level by about 0.1 V at the cold corners; stage 3's
       steered tails are 50 um wide.
     - stage3_pair_margin and stage3_tail_margin over the run's 8 samples a
       corner: at least 0.219 V and 0.235 V in the whole run of commit
       dc2d94f. Ran as well: over 30 samples of seed 11 the pair margin
       is at least 0.191 V (ff_3v6_m40c_wcs), 0.218 V (ss_3v0_m40c) and
       0.313 V (ss_3v0_85c_bcs), the tail margin at least 0.868, 0.254 and
       0.198 V. Closed.
   * - L2
     - Stage 3's gain follows a Vgs over RL3 and falls with temperature,
       so 2 of 30 samples at ss_3v0_85c_bcs fall under 22.5 dB.
     - high
     - Stage 3's degeneration takes about 16% of its resistance in rhigh,
       whose temperature and sheet coefficients oppose the drift of gm3
       and F3 (design failures record, section 17).
     - The gain over 30 samples at the two worst crossings. Ran: 22.92 to
       23.13 dB at ss_3v0_85c_bcs, 23.72 to 24.04 dB at ff_3v6_m40c_wcs
       (signoff sim, ac); the fifteen nominal corners span 23.06 to
       23.92 dB. Closed; see T1 in section 7.
   * - L3
     - The pair margin's sigma over mismatch is about twice the level
       drop's.
     - medium
     - Its parts were measured (30 samples, ff_3v6_m40c_wcs, schematic):
       the output level's sigma was 35.6 mV, of which the shift 26.5 mV
       and the error amplifier's offset 18.3 mV, and the level drop's
       16 mV. After the repair the output level's sigma is 19.8 mV (shift
       17.5 mV, offset 7.3 mV).
     - Ran: the pair margin's sigma is 25.1 mV at ff_3v6_m40c_wcs (30
       samples of seed 11, extracted; 38.5 mV before). Closed.
   * - L4
     - With hb_bias extracted, ngspice fell back to a transient operating
       point in some runs.
     - medium
     - The cause was a fold in ngspice's gmin stepping where the
       constant-gm core's off state vanishes, in the schematic as well as
       the layout. The start-up pull-up M16 went from 0.5 um to 2 um wide
       (2.5 uA), and the core no longer has an off state under the shunt
       that gmin stepping applies (design failures record, section 15).
     - The whole signoff run with hb_bias extracted, make crossed, and no
       log with a transient operating point. Closed.
   * - L5
     - The macro's 45 MHz bandwidth floor has about 3 MHz left for the
       output wiring.
     - low
     - The datasheet states the budget: about 165 fF more on each of outp
       and outn takes the worst corner (ss_3v0_85c, 48.1 MHz) to 45 MHz.
     - The macro's bandwidth row, macro_bandwidth of
       signoff/hogback_macro.toml, with the whole macro extracted: 46.8 MHz
       at ss_3v0_85c against 45 MHz, where the leaves alone give 48.0 MHz
       (the `.ci/run` of commit fb0262c).
       Closed.
   * - S1
     - A constant-gm current in stage 3 spreads 1.5 to 2.7 times over the
       corners against a window of about 0.1 V between the switch overdrive
       and stage 3's trough.
     - high
     - Stage 3's current stays on the switch replica.
     - switch_overdrive and stage 3's margin rows. Ran: switch overdrive
       at least 0.281 V over the fifteen corners (ss_3v0_85c_bcs) and
       0.266 V over its 30 samples. Closed.
   * - S2
     - A stage 3 level that moves with half of vdd puts stage 2 in triode at
       the 3.6 V corners unless stage 1's level moves with it.
     - high
     - The level stays a drop from vdd, so stage 2 is unchanged.
     - stage2_pair_margin and stage2_tail_margin. Ran: at least 0.208 V
       (pair, fs_3v0_m40c) and 0.228 V (tail, ss_3v0_85c_bcs) over the
       fifteen corners, and at least 0.159 V over 30 samples at
       ff_3v6_m40c_wcs. Closed.
   * - S3
     - A constant-gm current in stage 3 falls to 0.64 to 0.80 of nominal at
       -40 C and worsens IM3 by 4 to 8 dB.
     - medium
     - As S1.
     - The im3 row at the cold corners: -51.5 dBc at ss_3v0_m40c in the
       whole run of commit dc2d94f. Closed.

7 Review of the widened window
==============================

One reviewer read only the specification and the revised plan for stage
3's bias and gain (the repair of section 6, before it was drawn), and tried
to break it by hand at the narrowest corners, over mismatch, at power-up
and against stage 2, with about 15 s of single-device simulation. Its
findings R4 to R9 are named T1 to T6 here. It found the start-up, rhigh's
mismatch and noise, stage 2's swing, the switch overdrive and the
remaining spread of the shift sound.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by, and status
   * - T1
     - The kit's corners move rhigh and rppd together, but its statistical
       library varies them apart (8.33% and 3.3% sigma), and with 16% of
       R3 in rhigh the gain follows rhigh's sheet alone.
     - medium
     - None: the resistor corners of the sign-off move both sheets
       together. The risk is stated in the datasheet.
     - Ran (signoff sim, ac, extracted): rhigh at 1700 ohm/sq with rppd at
       its bcs sheet at ss_3v0_85c_bcs gives 22.58 dB, rhigh at 1020 ohm/sq
       with rppd at wcs at ff_3v6_m40c_wcs gives 24.49 dB, each a full
       corner-to-corner swing of rhigh against rppd. Accepted, not held by
       a row.
   * - T2
     - If stage 3's tail margin were read at the quiescent point, the
       source swing of about 0.09 V at the trough would take it under
       0.15 V.
     - high if so
     - None needed: the headroom bench holds the load at the crest and
       the trough, so every margin includes the source swing.
     - stage3_tail_margin: 0.235 V over the whole run's samples (commit
       dc2d94f). Closed.
   * - T3
     - The shift mirror's unit at L = 4 um raises its diode's Vgs to
       1.33 V and leaves hb_bias's cascode M10, which feeds it, without
       headroom.
     - medium
     - The unit is at L = 2 um with eight units in the diode (Vgs 1.15 V
       at ss_3v0_m40c); gauges of hb_bias's cascodes M8 and M10 and the
       row bias_copy_margin (at least 0.1 V) were added.
     - bias_copy_margin: 0.203 V at ss_3v0_85c in the whole run of commit
       dc2d94f. Ran as well: at least 0.203 V over the fifteen corners and
       0.189 V over 30 samples at ss_3v0_85c_bcs (at L = 4 um the
       schematic gave -3 mV at ss_3v0_m40c). Closed.
   * - T4
     - The steered current, and so the loop's gm, peaks at ss_3v6_m40c_bcs,
       which is not among the fifteen corners.
     - low
     - None needed.
     - Ran once (signoff sim, cmloop, extracted): 61.8 degrees at
       ss_3v6_m40c_bcs. Not held by a row.
   * - T5
     - The plan quoted R3 as 1.62 kohm; its geometry gives 1.58 kohm.
     - low
     - The schematic's note says 1.58 kohm; the gain was centred with it.
     - The gain rows. Closed.
   * - T6
     - With less of R3 in rppd when hot, F3 falls at ss_3v0_85c_bcs and
       IM3 may lose about 0.5 dB there.
     - low
     - None needed.
     - Ran once (signoff sim, im3, extracted): -58.3 dBc at
       ss_3v0_85c_bcs. The im3 row holds the five locked corners. Closed.
