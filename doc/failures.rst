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

With fixed tail copies in stages 2 and 3, the gain at tt_3v3_27c is 23.5 dB
but falls to 21.6 dB at ss_3v0_85c and rises to 24.5 dB at sf_3v6_m40c
(core without the test network, before the allocation). The allocation
program reports a spread bound of 0.10 infeasible, because the product of
the return differences is fixed by the gain and the stage spreads (0.084,
0.098 and 0.126) are too large. This is open and listed in signoff/pending.

5 Transient runs that stop
==========================

The testmode transient stops with 'timestep too small' at a break cycle of
the test logic (39.7 us at tt_3v3_27c), and the powerup transients stop when
vddd arrives at sf_3v6_m40c and ss_3v0_m40c. Gear integration with relaxed
gmin, abstol and chgtol carried a 21 us copy of the testmode run past the
first stop, but not the whole run. The cause is not found yet, so test_gain,
startup and startup_output stay in signoff/pending.

The im3 transient at ss_3v0_m40c also ran for over 40 minutes without
finishing, so the row im3 is pending there although it is met at the other
four corners (-53.5 to -55.1 dBc).
