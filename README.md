# Hogback loop amplifier

Hogback is the baseband error amplifier of one channel of a Cartesian-feedback
transmitter. It is a hard macro in IHP SG13G2 built from sg13_hv devices, for a
3.0 to 3.6 V supply over -40 to 85 C. Input noise at 1 MHz comes first, at a
gain of 23.5 dB from a 100 ohm source to a switch-quad mixer load.

Three source-degenerated NMOS differential stages with rppd loads are
DC-coupled, with no global feedback. Each stage's degeneration sets its
return difference, and the three are chosen by a geometric program
(hogback/allocation.py, record in doc/allocation.rst). Stages 1 and 2 are
biased from a constant-gm core (NMOS side cascoded), so their gm follows 1/R
of its rppd resistor over process and temperature. Stage 3 and the
common-mode amplifier take cascoded copies of a 50 uA reference. A bandgap
current generator in hb_bias (pnpMPA diodes, rppd resistors) feeds a bleed in
stage 2 that cancels the drop of stage 2's loads, so stage 3's input sits a
bandgap voltage times a ratio of rppd resistors below vdd.
A common-mode loop with a switch-replica reference steers part of stage 3's
tail. Its reference shift is a copy of the 50 uA reference drawn from one
unit device, so the output level holds its place in stage 3's headroom
window over temperature. Stage 3's degeneration is two rppd halves around a
short rhigh resistor, whose opposite temperature coefficient and wider sheet
spread hold stage 3's gain against the fall of its gm when hot. In test mode a production tester drives the input through an rppd
attenuator and reads each stage's output at DC on a differential test bus.
A weak rppd hold keeps stage 1's inputs at vdd/2 while both input switches
are off, in the break cycle of every change of test setting.

```
 inp/inn -> [hb_inswitch] -> [hb_stage1] -> [hb_stage2] -> [hb_stage3] -> outp/outn
                 |                |             |             |    ^
 tin -> [hb_atten] -> [hb_inswitch]             |             |    | vctl
                 tap0            tap1          tap2          tap3 [hb_cmfb]
                  '---------------+-------------+-------------+--> busp/busn
 iref -> [hb_bias] -> ib1 -> [hb_stage1], ib2 -> [hb_stage2] (constant-gm core)
                   -> ib3 -> [hb_stage3], ibcm -> [hb_cmfb] (copies of the reference)
                   -> ibf (bandgap) -> [hb_stage2]: bleed into R0, sets stage 3's input level
 tclk trst_n tmode tsel[1:0] -> [hb_testctrl] -> 6 x level shifter -> switch enables
 vddd -> [hb_supplyok] -> vddd_ok -> every level shifter; trst_n -> [hb_pulldown]
 ap/an -> [hb_inhold] (about 150 kohm to vdd/2 each)
```

## Results

The figures below come from the whole `signoff run signoff/hogback.toml`
of one `.ci/run` on a fresh clone of commit fb0262c (2031 s of
specification checks at -j 8, all three planted faults caught, 39 minutes
in all, against the 25 minutes that the CI is meant to take; see below).
All thirteen leaf cells were simulated extracted from their layouts
(capacitance only), and the test logic as the flow's routed netlist. Each
row gives the worst figure over the five locked corners, the corner where
it falls, and the typical figure at tt_3v3_27c. The mismatch rows draw 8
fixed seeds a corner (30 for the offset). The datasheet (doc/datasheet.rst)
gives the same figures with plots.

| Row | Limit | Worst | at | tt_3v3_27c |
|---|---|---|---|---|
| gain, source to load, 1 MHz | 22.5 to 24.5 dB | 23.29 to 23.85 dB | ss_3v0_85c, ff_3v6_m40c | 23.60 dB |
| gain_mismatch, 40 samples | 22.5 to 24.5 dB | 23.16 to 23.95 dB | ss_3v0_85c s5, ff_3v6_m40c s6 | sigma 0.079 dB (8 samples) |
| bandwidth, -3 dB | at least 30 MHz | 48.0 MHz | ss_3v0_85c | 54.0 MHz |
| noise, input-referred, 1 MHz | at most 8 nV/rtHz | 4.66 nV/rtHz | ss_3v0_85c | 3.96 nV/rtHz |
| im3, 4.9 and 5.1 MHz, 0.8 V p-p composite | at most -45 dBc | -51.5 dBc | ss_3v0_m40c | -54.3 dBc |
| cm_phase_margin | at least 55 deg | 63.9 deg | ff_3v6_m40c | 68.1 deg |
| test_gain, test-mode against normal gain | at most 0.3 dB | 0.015 dB | ss_3v0_m40c | 0.010 dB |
| supply_current (typical corner only) | at most 5 mA | | | 4.46 mA |
| function_typical, transient, 0.8 V p-p | 22.5 to 24.5 dB | | | 23.50 dB |
| function, transient, 0.8 V p-p | 22.5 to 24.5 dB | 23.20 to 23.74 dB | ss_3v0_85c, ff_3v6_m40c | 23.50 dB |
| startup, both supply orders | at most 10 us | 0.114 us | ss_3v0_85c | 0.100 us |
| startup_output, offset cancelled | at most 1 dB | 0.032 dB | ss_3v0_m40c | 0.024 dB |
| level_drop, vdd to stage 3's input | 1.204 to 1.471 V | 1.310 to 1.344 V | ss_3v0_m40c, ff_3v6_m40c | 1.337 V |
| bias_loop_margin, bandgap loop | at least 60 deg | 69.1 deg | ff_3v6_m40c | 73.2 deg |
| pair_margin, Vds - Vdsat at crest and trough | at least 0.1 V | 0.258 V (stage 3) | ss_3v0_85c | 0.289 V |
| tail_margin, Vds - Vdsat at crest and trough | at least 0.1 V | 0.229 V (stage 1) | ss_3v0_85c | 0.414 V |
| stage3_pair_margin, over 8 samples a corner | at least 0.15 V | 0.218 V | ss_3v0_m40c s1 | sigma 21.4 mV (8 samples) |
| stage3_tail_margin, over 8 samples a corner | at least 0.15 V | 0.235 V | ss_3v0_85c s8 | sigma 13.6 mV (8 samples) |
| bias_copy_margin, hb_bias's cascodes M8 and M10 | at least 0.1 V | 0.203 V | ss_3v0_85c | 0.595 V |
| switch_overdrive at the output crest | at least 0.15 V | 0.346 V | ff_3v6_m40c | 0.385 V |
| model_noise, model against transistors, 1 MHz | at most 1 dB | 0.011 dB | ss_3v0_85c | 0.009 dB |
| logic_bench, logic_reset (Icarus, RTL) | 0, 0 | | | 0, 0 |
| flow_routed, routing and antenna violations | 0 | | | 0 |
| flow_slack_slow, flow_slack_fast, 5% derate | at least 0 ns | | | 0.385 ns, 0.122 ns |
| offset_sigma (stretch), 30 samples | at most 1.5 mV | | | 0.99 mV |
| sfdr (stretch, model), 5 MHz, 0.2 V p-p | at least 70 dB | 74.2 dB | ss_3v0_m40c | 76.9 dB |

The headroom bench also prints the margin of each stage (project rows
stage1_pair_margin to stage3_tail_margin; stage 3's, held to at least
0.15 V, run over the 8 mismatch samples of each corner), all at least
0.218 V in the same run, and of hb_cmfb's tails, error pair and mirror
(cmfb_tail_margin, cmfb_pair_margin and cmfb_mirror_margin, at least
0.367 V). Every margin comes from gauge devices held at the node voltages of
its device, so it stays readable once the cell is extracted. The headroom
bench sweeps the input once through the output's trough and crest and
reads each state where the load crosses -0.4 and +0.4 V, linear between
two points 2 mV apart, so one operating point serves both states.

The model figures are from the model bench (model, parameters from block
benches at each corner), the flow figures from the stock OpenROAD flow at
its slow and fast corners, and the rest from the transistors. signoff/pending
is empty.

The same `.ci/run` gave SIGNOFF PASS on every leaf cell's configuration
and on signoff/hogback_macro.toml, the assembled macro (DRC, LVS, LEF, its
rows and its planted fault). With the whole macro extracted, inter-cell
wiring included, the gain spans 23.29 to 23.85 dB, the bandwidth is at
least 46.8 MHz (ss_3v0_85c, against the macro's 45 MHz floor) and the
input noise at most 4.66 nV/rtHz (ss_3v0_85c).

The run took 39 minutes from the start of `.ci/run` to its end: 2.3
minutes of netlists, the test logic's flow, layouts and tests, then 36.7
minutes of the whole amplifier's run (2031 s of rows and 167 s of faults),
beside which every cell configuration and the macro's ended. The
amplifier's run grew with the drawn test network: the testmode bench took
about 1050 to 1120 s a corner against 730 to 810 s before, and the powerup
bench's 10 ns step limit doubles its share. This is over the 25 minutes
that CI is meant to take, and it stays open.

Three planted faults are patches that signoff applies to a copy, each of
which says in its first lines that it is a deliberate test bug. All three
were caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| replica_shift_length | hb_cmfb's shift resistor at the degeneration's length, schematic and layout (switch overdrive 0.098 to 0.120 V over the five corners in the run above) | row switch_overdrive |
| stage1_rs_length | hb_stage1's degeneration at stage 2's length, schematic and layout (model gain 23.47 to 22.02 dB at tt_3v3_27c) | row gain |
| no_break_cycle | break-before-make term of hb_testctrl removed | row logic_bench |


Ten crossed corners, which put slow devices against low-resistance passives,
fast devices hot at the low supply and typical devices against either passive
corner, are run outside CI by `make crossed` (sweeps/crossed.toml). On commit
37df8c2, with every drawn cell extracted, it met all 280 rows at those
corners in 43 minutes on 8 cores. It was not run again after the repair of
stage 3's window and gain. On commit 6b5392e the headroom, level and ac
benches were run at all fifteen corners one at a time (signoff sim, every
drawn cell extracted): the nominal gain spans 23.06 dB (ss_3v0_85c_bcs) to
23.92 dB (ff_3v6_m40c_wcs), and stage 3 keeps at least 0.222 V of pair
margin (ff_3v0_85c_wcs) and 0.233 V of tail margin (ss_3v0_85c_bcs). Over
30 mismatch samples of a seed that no row uses, stage 3 keeps at least
0.191 V (pair, ff_3v6_m40c_wcs) and 0.198 V (tail, ss_3v0_85c_bcs), and
the gain stays within 22.92 to 23.13 dB at ss_3v0_85c_bcs and 23.72 to
24.04 dB at ff_3v6_m40c_wcs. The datasheet, sections 4.1 and 4.2, gives
the figures, and the design failures record, sections 16 to 18, the repair.

The three largest contributors to the offset, from a chain mismatch run on
the schematics at tt_3v3_27c with the mismatch of one group of devices at a
time (20 seeds each), are stage 3 (0.76 mV), stage 1's loads (0.55 mV) and
stage 1's pair (0.51 mV), then stage 2 (0.37 mV) and stage 1's degeneration
(0.16 mV).

## Layout

Every leaf cell is drawn in Magic, each by its own script in layout/ with
the kit's device generators, on the procedures of layout/draw.tcl. The
device sizes are the variables at the top of each script and must be kept
equal to the schematic. Each cell has a substrate ring to vss and every
port labelled on metal. Magic writes rppd and rhigh without EXTBlock
(111/0), which the kit's decks need to see a resistor, and rhigh without
the nSD (7/0) that tells it from rppd, so layout/extblock.py adds both to
the GDS of every cell that holds a poly resistor. The two level shifters
are one schematic and one script, netlisted and drawn twice with the
forced state set by a variable (the Makefile passes it). A PNG of each cell
and of the macro is in doc/.

The matching of each cell is given below.

| Cell | Matching |
|---|---|
| hb_stage1 | pair in two rows of two-finger units, the second row reversed, dummy units at the row ends; loads and degeneration split into half-width strips A B B A between dummies; M4 between the two halves of M3 |
| hb_stage2 | as hb_stage1; M6 between two halves of the 45-finger bleed M7, with M5 beside M4 in the tail row |
| hb_stage3 | pair as hb_stage1, with its units 1 um apart to cut the coupling of facing drains; tails in one row M3 M4 M5 M6 M4 M3, M7, then mirrored, so every tail has its centroid at the middle; loads A B B A between dummies; degeneration R3 (rppd), R8 (rhigh), R9 (rppd) in series between dummies, 1.5 um apart |
| hb_cmfb | sense resistors four strips in series each, A B B A A B B A between dummies; bypass capacitors side by side; error pair, NMOS mirror and tails in halves A B B A; reference diode M1, shift copy M3 and tail bias M4 of one 2 um unit at one L (8, 4 and 4 units) |
| hb_bias | core M11 and M12 as 40 two-finger units, B B A B B eight times between dummies; reference and its copies in one row with dummies, cascodes in the same order, each in its own well; R2 and R3 six strips each, interleaved; pnpMPA diodes in a 3 x 3 array with Q1 in the middle; OTA pair and mirror A B B A |
| hb_inswitch, hb_tap | the n side an exact mirror of the p side; enables and vdd on full-height risers that both halves share |
| hb_atten | one row of strips with a dummy at each end, the two dividers interleaved leg by leg |
| hb_levelshift, hb_levelshift_on, hb_supplyok, hb_inhold, hb_pulldown | the two sides mirrored; long resistors as series strips |

Each cell is signed off by its own configuration, signoff/CELL.toml of
kind analog, which includes the locked corner file signoff/drawn.limits.toml
and holds one row that the cell's capacitance-only extraction can move
(the datasheet, section 8.1, gives each row, its limit and its reason).
signoff/hogback.toml simulates every locked row with all thirteen leaf
cells extracted. The planted layout fault mirror_diode_drain of
signoff/hb_stage1.toml lands the drain of the mirror diode M4 on the tail
bus, and LVS catches it.

The macro is assembled by layout/hogback.tcl from the cells' GDS and the
test logic's routed GDS, which it reads as they stand. The placement of
every instance is a table of coordinates at the top of the script, and
every inter-cell wire is a line of one table of explicit wires on Metal5
and TopMetal1, each entering its cell through a via stack at a point of
the port's own wiring. The script sums the resistance of each route from
its drawn size and the kit's sheet resistance (read from the kit's
technology LEF) and stops on one over its budget: 2 ohm a side from the
input pins through the normal input switch to stage 1, 20 ohm for every
other route. vdd is on TopMetal1 and vss on TopMetal2, each in a ring
inside the edge, and TopMetal2 vss shields cover the enables and separate
the test bus from the island and from the signal path. The script labels
every pin on metal at the edge and writes build/layout/hogback.gds and the
LEF abstract build/layout/hogback.lef. The test logic's pins are fixed by
the flow on the block's east edge (syn/flow_pins.tcl), and the assembly
reads their centres from the flow's DEF.

signoff/hogback_macro.toml signs the macro off as one drawn block: DRC,
LVS of the whole macro against spice/hogback.spice over the leaves'
netlists and the routed logic, the LEF against the layout, and gain,
bandwidth (at least 45 MHz) and noise with the whole macro extracted,
inter-cell wiring included. Its planted fault output_swap crosses outp and
outn between hb_stage3 and the east pins, and lvs catches it. The
datasheet, section 8.2, gives the floorplan, the area against the plan's
0.15 mm2 (the macro is 0.186 mm2) and the pin positions.

## Use

    make            # netlists, then the whole amplifier at tt_3v3_27c
    make layout     # every cell with a layout script and the macro, in build/layout/
    make plot       # doc/CELL_layout.png of every drawn cell and the macro
    make flow       # hb_testctrl through the stock OpenROAD flow
    make plots      # datasheet plots from the last whole signoff run
    make crossed    # every bench at the crossed corners, about 40 min
    make check      # everything from source, tests, and signoff run

`make` prints gain, bandwidth, noise and supply current at the typical corner
(`CORNER=ss_3v0_85c make` for another locked corner). `make check` netlists
every cell, takes the test logic through the stock OpenROAD flow and writes
its routed netlist to SPICE (scripts/verilog_to_spice.py), draws every cell
and the macro, runs the Python tests and the logic bench, then runs
`signoff run` whole on every configuration in signoff/
(scripts/signoff_all.sh). Each leaf cell's configuration runs on one core
and the macro's on two, at a lower priority, side by side with
signoff/hogback.toml on every core of `nproc`. Each run writes its output to
build/check/NAME.log, which is printed when the run ends. The target then
prints every verdict and signoff/pending, and fails when a configuration
ends in SIGNOFF FAIL or its run exits non-zero.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | every simulation |
| xschem | leaf-cell schematics and their netlists |
| Magic | layout of the cells with the kit's device generators, and the macro's assembly and LEF |
| KLayout (Python module) | EXTBlock on the GDS, layout plot |
| Yosys (inside the flow), Icarus Verilog | synthesis and bench of the test logic |
| OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME | place and route of the test logic at the slow and fast corners; its routed netlist is what the decks simulate and the macro's LVS compares |
| Python 3 with numpy, scipy and pytest | allocation, characterisation, model, test procedure, measurements |
| matplotlib | datasheet plots |
| signoff | the project's sign-off command |

signoff judges every row of signoff/hogback.limits.toml at the five locked
corners. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, which
is printed at the end of `make check`.

## Layout of the sources

| Folder | Content |
|---|---|
| xschem/ | leaf cells, one schematic each |
| spice/ | hogback.spice, the hand-written top level |
| layout/ | Magic script of each cell, their shared drawing procedures, GDS fix-up, the macro's assembly |
| rtl/, tb/, syn/ | test logic, its bench, its flow settings and scripts (pins, tracks, fill, slack) |
| benches/ | ngspice testbenches, block benches and bench scripts |
| hogback/ | allocation program, characterisation, model, test procedure, measurements |
| scripts/ | mapped Verilog to SPICE, layout and datasheet plots |
| doc/ | datasheet and its plots, allocation record, design review, design failures |
| signoff/ | sign-off configuration, locked limits, pending list |
| sweeps/ | configuration of the crossed corners, outside CI |
