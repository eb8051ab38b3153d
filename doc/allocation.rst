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
  book's section 2.2, sensitivity 1/F), at most 0.115.

The degeneration noise 4kT(F - 1)/gm per resistor is handled by condensation.
Each solve replaces F - 1 by its monomial fit at the previous solution until
every F moves by less than 1%. A phase-one problem decides feasibility first.

2 Run
=====

The inputs come from ``python3 -m hogback.characterise`` at tt_3v3_27c on the
schematics with the first allocation's resistors (stage 1 at 52 ohm, stage 2
at 628 ohm, stage 3 at 591 ohm a side). The block benches run the bias, the
three stages, hb_cmfb and the switch-quad load, so each stage is fed by its
real previous stage and loaded by its real next stage. The spreads take the
open-loop gain a = A F at the five locked corners. The program was then run as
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
     - 6.891
     - 52.2
     - 4.922
     - 211
     - 92.8
     - 10.75
     - 1.01e-17
     - 0.0852
   * - 2
     - 3.246
     - 627.5
     - 1.555
     - 295
     - 276
     - 0.433
     - 3.69e-17
     - 0.0974
   * - 3
     - 9.703
     - 590.8
     - 1.928
     - 2089
     - 0
     - 0.0795
     - 1.71e-16
     - 0.1259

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
     - 1.312
     - 45.3
     - 5.101
     - 1.225
   * - 2
     - 3.107
     - 649.1
     - 1.520
     - 4.639
   * - 3
     - 6.723
     - 589.8
     - 1.930
     - 4.422

The solution gives 23.50 dB, a time-constant sum of 2.67 ns, 4.95 nV/rtHz
(exact and condensed agree), a cascade cubic of 11.7 V^-2 and a spread of
0.115. Only the spread constraint is active, after two condensations.

3 Check on the schematics
=========================

The characterisation run again on the schematics with these resistors gives
F of 1.312, 3.095 and 6.757, each within 0.5% of the allocation. The whole
amplifier then measures 23.47 dB, 67 MHz and 5.02 nV/rtHz at tt_3v3_27c in
the ac and noise testbenches (schematic, ``signoff sim`` at that corner).

4 Open points
=============

With the open-loop gains fixed, the product of the three F is fixed, so the
least reachable spread is three times the geometric mean of s/F, about 0.102.
The bound of 0.115 is the whole +/-1 dB window with no margin for centring or
mismatch, and a bound of 0.10 is reported infeasible. The stage spreads
themselves must come down (stage 3 carries 0.126 with its fixed tail copies)
before the corner rows can be met. This is listed in signoff/pending.

The stage noise of the model (pair, degeneration and loads with gamma of 1)
falls short of the stage's own .noise, so the difference is carried per stage
as extra noise at the measured point. The cubic fit of stage 3 depends on its
fit window because its fifth-order term dominates over the full swing.
