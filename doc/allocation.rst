.. ---------------------------------------------------------------------------
.. allocation.rst : degeneration of the three stages
.. ---------------------------------------------------------------------------

=====================================
Hogback local feedback allocation
=====================================

1 Method
========

Each stage's degeneration sets its return difference F = 1 + gm Rs, where gm
is the effective transconductance of the pair device (gm + gmb, because the
sources move). The return differences are chosen by a geometric program over
F in log variables (Feedback Linearization of RF Power Amplifiers, chapter 2,
optimal allocation of local feedback in multistage amplifiers). The program
minimises the sum of the stage time constants under these constraints:

* the overall gain equals 23.5 dB (monomial equality on the open-loop gains),
* input-referred noise at most 6.5 nV/rtHz at 1 MHz, which is the 8 nV/rtHz
  limit divided by the 1.2 slow-hot factor with the two input switches
  (50 ohm a side) taken out,
* normalised cubic of the cascade at most 23.6 V^-2, which is IM3 of -50 dBc
  with two tones of 0.2 V at the output,
* corner spread, the sum of each stage's open-loop gain spread over F (the
  book's section 2.2, sensitivity 1/F), at most 0.036. That is +/-0.31 dB,
  which leaves 0.69 dB of each side of the +/-1 dB window for mismatch and
  centring.

The degeneration noise 4kT(F - 1)/gm per resistor is handled by condensation.
Each solve replaces F - 1 by its monomial fit at the previous solution until
every F moves by less than 1%. A phase-one problem decides feasibility first.

2 Run
=====

Stages 1 and 2 are biased from the constant-gm core in hb_bias, and their
pairs have the core device's length (0.9 um) and current density, so their
gm follows 1/R of the core's rppd resistor. Stage 3 takes fixed copies of
the reference. The inputs come from ``python3 -m hogback.characterise
--corners all`` on the schematics, with the resistors of the previous pass of
the program (stage 1 at 31.4 ohm, stage 2 at 528.7 ohm, stage 3 at 812.5 ohm
a side). The block benches run the bias, the three stages, hb_cmfb and the
switch-quad load, so each stage is fed by its real previous stage and loaded
by its real next stage. The spreads take the open-loop gain a = A F at the
five locked corners. The program was then run as
``python3 -m hogback.allocation build/characterise/stages_tt_3v3_27c.json``.

The measured inputs are listed below (schematic, tt_3v3_27c).

.. list-table::
   :header-rows: 1

   * - Stage
     - gm (mS)
     - Rs (ohm)
     - A
     - t0 (ps)
     - t1 (ps)
     - cubic (V^-2)
     - extra noise (V^2/Hz)
     - spread
   * - 1
     - 6.824
     - 31.4
     - 5.644
     - 639
     - 494.0
     - 15.95
     - 4.58e-18
     - 0.0188
   * - 2
     - 3.365
     - 528.7
     - 1.766
     - 360
     - 275.6
     - 0.482
     - 1.73e-17
     - 0.0184
   * - 3
     - 9.765
     - 812.5
     - 1.499
     - 2118
     - 0
     - 0.0230
     - 3.14e-16
     - 0.1242

The program's outputs are listed below. These Rs values are the ones drawn in
the schematics (stage 3 carries 2 Rs between its sources).

.. list-table::
   :header-rows: 1

   * - Stage
     - F
     - Rs (ohm)
     - Gain
     - Degeneration noise (nV/rtHz, exact)
   * - 1
     - 1.217
     - 31.8
     - 5.631
     - 1.026
   * - 2
     - 2.772
     - 526.6
     - 1.770
     - 4.178
   * - 3
     - 8.923
     - 811.4
     - 1.501
     - 5.187

The solution gives 23.50 dB, a time-constant sum of 3.33 ns, 4.14 nV/rtHz
(exact and condensed agree), a cascade cubic of 13.1 V^-2 and a spread of
0.036. Only the spread constraint is active.

3 Check on the schematics
=========================

The characterisation run again on the schematics with these resistors gives
F of 1.217, 2.767 and 8.946, each within 0.3% of the allocation. The stage
chain alone then measures 23.20 dB at ss_3v0_85c to 23.76 dB at ff_3v6_m40c,
23.49 dB at tt_3v3_27c (schematic, same characterisation run).

4 Open points
=============

Near the spread bound the time-constant sum changes by less than 1% over a
wide range of allocations, because stage 3's own output pole dominates. The
solution therefore moves with small changes of the measured spreads, and four
passes of characterisation and allocation were needed before the drawn F
agreed with the program within 1%.

The stage noise of the model (pair, degeneration and loads with gamma of 1)
falls short of the stage's own .noise, so the difference is carried per stage
as extra noise at the measured point. The cubic fit of stage 3 depends on its
fit window because its fifth-order term dominates over the full swing.
