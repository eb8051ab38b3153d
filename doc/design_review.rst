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
column says whether the covering run has been made on the present schematics.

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
     - hb_bias biases stage 1 from a constant-gm core on rppd whose core
       device has the current density of the input pair. Stages 2 and 3 take
       fixed copies and carry degeneration chosen by the allocation program
       with its corner-spread bound.
     - Rows gain, gain_mismatch and function at every corner, the allocation
       test where the spread bound changes the answer, and row startup. The
       rows run at every corner and the spread is not yet met (see the
       pending list).
   * - R2
     - A reference of vdd less a fixed rppd drop leaves an on switch of the
       quad almost cut off at the output crest at ff_3v6_m40c.
     - high
     - hb_cmfb takes its reference from a replica of the on switch (gate at
       vdd, body at vss, 20 uA) shifted down by 0.45 V in rppd, which is the
       0.2 V peak swing and 0.25 V of overdrive.
     - Rows im3 and function at ff_3v6_m40c, and project row
       switch_overdrive (headroom bench) at every corner, met on the
       schematics. The planted fault replica_body fails that row.
   * - R3
     - Headroom checked only cold leaves stage 3 near triode at the output
       trough at ss_3v0_85c.
     - high
     - Shared common-mode resistors above the loads of stages 1 and 2 place
       their levels. The replica-set output level rises when hot.
     - Rows im3 and function at ss_3v0_85c, and the project rows of the
       headroom bench (Vds - Vdsat of each stage's pair and tails at the
       output crest and trough) at every corner, met on the schematics.
   * - R4
     - With vddd absent the level-shifter latches keep whatever the vdd ramp
       leaves, and tap0 with tap3 on closes a loop around the amplifier.
     - high
     - hb_supplyok holds every shifter in its normal-mode state while vddd is
       below about 0.8 V, and hb_pulldown holds trst_n low.
     - Row startup: the powerup bench holds vddd off for 15 us after vdd and
       also runs the reverse order, with trst_n left open.
   * - R5
     - One enable for both input switches allows no cycle with both off, and
       the slow shifter edge overlaps the fast one.
     - medium
     - Separate in_norm and in_test enables, both low in the break cycle, each
       with its own shifter.
     - Row logic_bench checks the break cycle. The testmode bench prints
       enable_overlap_ns.
   * - R6
     - The shifters' worst supply pair (3.6 V with 1.08 V, slow NMOS, fast
       PMOS, cold) was no corner.
     - medium
     - Corner sf_3v6_m40c with vddd at 1.08 V, and current-limited shifters.
     - Rows test_gain and startup at sf_3v6_m40c.
   * - R7
     - Cold corners raise both loop gms, moving the common-mode crossover near
       the output pole, so the margin falls under 55 degrees.
     - medium
     - Crossover placed near 14 MHz at typical with 1.2 pF of cmim on vctl and
       degenerated error-pair and steered-tail devices, the sense divider
       bypassed by cmim.
     - Row cm_phase_margin at every corner.
   * - R8
     - The noise budget gave stages 2 and 3 too little, and stage 3's split
       tails are differential.
     - medium
     - Budget corrected. The allocation program counts each stage's
       input-referred noise referred through the gains ahead of it.
     - Row noise at every corner and row model_noise (the model bench is not
       yet built).
   * - R9
     - Bounding the degeneration noise 4kT(F - 1)/gm by 4kT F/gm biases F1 low.
     - medium
     - Condensation of F - 1 into a monomial at each solve until F settles
       within 1%.
     - Allocation test of the degeneration noise against its exact value.
   * - R10
     - A configuration of kind analog for the drawn input stage could judge it
       at fewer corners than the amplifier.
     - medium
     - signoff/hb_stage1.toml will carry the five locked corners exactly.
     - Not built yet: hb_stage1 is not drawn (pending list).
   * - P1
     - With the constant-gm core stuck at zero current, stage 1 carries no
       current while stage 2 and the common-mode loop still hold the output
       at its final state, so a powerup run with no input passes with no
       gain.
     - high
     - The powerup bench applies 10 mV of differential input in both supply
       orders and compares the settled output with 10 mV times the
       normal-mode gain of the same deck.
     - Project row startup_output (at most 1 dB), at every corner.
   * - P2
     - No block contained the pull-down that the pin table promises on
       trst_n, so an open pin could wake the flops in any state.
     - high
     - Leaf cell hb_pulldown on trst_n.
     - The powerup bench leaves trst_n open.
