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
tail. In test mode a production tester drives the input through an rppd
attenuator and reads each stage's output at DC on a differential test bus.
A weak rppd hold keeps stage 1's inputs at vdd/2 while both input switches
are off, in the break cycle of every change of test setting.

```
 inp/inn -> [hb_inswitch] -> [hb_stage1] -> [hb_stage2] -> [hb_stage3] -> outp/outn
                 |                |             |             |    ^
 tin -> [hb_atten] -> [hb_inswitch]             |             |    | vctl
                 tap0            tap1          tap2          tap3 [hb_cmfb]
                  '---------------+-------------+-------------+--> busp/busn
 iref -> [hb_bias] -> ib1, ib2 (constant-gm core), ib3, ibcm (reference copies), ibf (bandgap)
 tclk trst_n tmode tsel[1:0] -> [hb_testctrl] -> 6 x level shifter -> switch enables
 vddd -> [hb_supplyok] -> vddd_ok -> every level shifter; trst_n -> [hb_pulldown]
 ap/an -> [hb_inhold] (about 150 kohm to vdd/2 each)
```

## Results

The figures below come from one whole `signoff run signoff/hogback.toml` on
the sources of this commit (20 December 2026, SIGNOFF PASS, 730 s of
specification checks at -j 8, all three planted faults caught). hb_stage1 was
simulated extracted from its layout (capacitance only) and every other cell
from its schematic. Each row gives the worst figure over the five locked
corners, the corner where it falls, and the typical figure at tt_3v3_27c.
The mismatch rows draw 8 fixed seeds a corner (30 for the offset). The
datasheet (doc/datasheet.rst) gives the same figures with plots.

| Row | Limit | Worst | at | tt_3v3_27c |
|---|---|---|---|---|
| gain, source to load, 1 MHz | 22.5 to 24.5 dB | 23.17 to 23.76 dB | ss_3v0_85c, ff_3v6_m40c | 23.47 dB |
| gain_mismatch, 40 samples | 22.5 to 24.5 dB | 22.96 to 23.80 dB | ss_3v0_85c s8, ff_3v6_m40c s6 | sigma 0.068 dB |
| bandwidth, -3 dB | at least 30 MHz | 50.4 MHz | ss_3v0_85c | 57.0 MHz |
| noise, input-referred, 1 MHz | at most 8 nV/rtHz | 4.70 nV/rtHz | ss_3v0_85c | 4.01 nV/rtHz |
| im3, 4.9 and 5.1 MHz, 0.8 V p-p | at most -45 dBc | -51.3 dBc | ss_3v0_m40c | -54.2 dBc |
| cm_phase_margin | at least 55 deg | 64.0 deg | ff_3v6_m40c | 70.6 deg |
| test_gain, test-mode against normal gain | at most 0.3 dB | 0.017 dB | ss_3v0_m40c | 0.010 dB |
| supply_current (typical corner only) | at most 5 mA | | | 4.18 mA |
| function_typical, transient, 0.8 V p-p | 22.5 to 24.5 dB | | | 23.38 dB |
| function, transient, 0.8 V p-p | 22.5 to 24.5 dB | 23.09 to 23.65 dB | ss_3v0_85c, ff_3v6_m40c | 23.38 dB |
| startup, both supply orders | at most 10 us | 0.11 us | ss_3v0_85c | 0.10 us |
| startup_output, against 10 mV times the gain | at most 1 dB | 0.033 dB | ss_3v0_m40c | 0.024 dB |
| pair_margin, Vds - Vdsat at crest and trough | at least 0.1 V | 0.188 V (stage 3) | ss_3v0_m40c | 0.300 V |
| tail_margin, Vds - Vdsat at crest and trough | at least 0.1 V | 0.193 V (stage 3) | ss_3v0_85c | 0.414 V |
| switch_overdrive at the output crest | at least 0.15 V | 0.352 V | ss_3v0_85c | 0.392 V |
| model_noise, model against transistors, 1 MHz | at most 1 dB | 0.011 dB | ss_3v0_85c | 0.009 dB |
| logic_bench, logic_reset (Icarus, RTL) | 0, 0 | | | 0, 0 |
| flow_routed, routing and antenna violations | 0 | | | 0 |
| flow_slack_slow, flow_slack_fast, 5% derate | at least 0 ns | | | 0.391 ns, 0.121 ns |
| offset_sigma (stretch), 30 samples | at most 1.5 mV | | | 1.14 mV |
| sfdr (stretch, model), 5 MHz, 0.2 V p-p | at least 70 dB | 75.1 dB | ss_3v0_m40c | 76.8 dB |

The headroom bench also prints the margin of each stage (project rows
stage1_pair_margin to stage3_tail_margin), all at least 0.19 V, and of
hb_cmfb's tails, error pair and mirror (cmfb_tail_margin, cmfb_pair_margin
and cmfb_mirror_margin). Every margin comes from gauge devices held at the
node voltages of its device, so it stays readable once the cell is extracted.

The model figures are from the model bench (model, parameters from block
benches at each corner), the flow figures from the stock OpenROAD flow at
its slow and fast corners, and the rest from the transistors. signoff/pending
is empty.

Three planted faults are patches that signoff applies to a copy, each of
which says in its first lines that it is a deliberate test bug. All three
were caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| replica_shift_length | hb_cmfb's shift resistor at the degeneration's length, schematic and layout (switch overdrive 0.088 V at tt_3v3_27c, signoff sim, hb_cmfb extracted) | row switch_overdrive |
| stage1_rs_length | hb_stage1's degeneration at stage 2's length, schematic and layout (model gain 23.47 to 22.02 dB at tt_3v3_27c) | row gain |
| no_break_cycle | break-before-make term of hb_testctrl removed | row logic_bench |

The layout fault mirror_column_short of signoff/hb_stage1.toml is caught by
LVS.

Ten crossed corners, which put slow devices against low-resistance passives,
fast devices hot at the low supply and typical devices against either passive
corner, are run outside CI by `make crossed` (sweeps/crossed.toml). Every row
held at all ten, with hb_stage1 extracted. The gain spread widened to 22.75
to 24.14 dB, and over mismatch its lowest sample was 22.525 dB at
ss_3v0_85c_bcs. The datasheet gives the figures.

The three largest contributors to the offset, from a chain mismatch run on
the schematics at tt_3v3_27c with the mismatch of one group of devices at a
time (20 seeds each), are stage 3 (0.76 mV), stage 1's loads (0.55 mV) and
stage 1's pair (0.51 mV), then stage 2 (0.37 mV) and stage 1's degeneration
(0.16 mV).

## Input stage layout

hb_stage1 is drawn in Magic by layout/hb_stage1.tcl with the kit's device
generators (PNG in doc/hb_stage1_layout.png). The input pair M1 and M2 is
placed in two rows of two-finger units, the second row the first reversed,
so both devices share one centroid, with a dummy unit at each row end. R3
and R4, then R1 and R2, are each split into two parallel strips of half
width and placed A B B A between two dummies. The tail mirror has M4
between the two halves of M3. A substrate ring and a tap between the pair
rows tie the substrate to vss. The device sizes are the variables at the
top of the script, which must be kept equal to the schematic.

The layout's sign-off is signoff/hb_stage1.toml (kind analog, five locked
corners). Its row is the stage's input-referred noise at 1 MHz, with its
bias from hb_bias and hb_stage2 as its load. The rest of the chain is
budgeted at 3.8 nV/rtHz at the slow hot corner, which leaves 7.0 nV/rtHz
of the specification's 8 nV/rtHz for the input stage. The table below gives
the figures of one whole `signoff run signoff/hb_stage1.toml` on the sources
of this commit (SIGNOFF PASS), extracted with capacitance only.

| Figure | Limit | Result |
|---|---|---|
| DRC (kit's KLayout deck) | no errors | none |
| LVS (Magic and netgen) | match | match |
| Area | | 8501 um2 |
| Stage noise at 1 MHz, tt_3v3_27c | at most 7.0 nV/rtHz | 3.12 nV/rtHz |
| Stage noise at 1 MHz, ss_3v0_m40c | at most 7.0 nV/rtHz | 2.87 nV/rtHz |
| Stage noise at 1 MHz, ss_3v0_85c | at most 7.0 nV/rtHz | 3.64 nV/rtHz |
| Stage noise at 1 MHz, ff_3v6_m40c | at most 7.0 nV/rtHz | 2.58 nV/rtHz |
| Stage noise at 1 MHz, sf_3v6_m40c | at most 7.0 nV/rtHz | 2.74 nV/rtHz |

signoff/hogback.toml simulates the extracted stage in every whole-amplifier
row, as it does hb_stage3.

Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
see a resistor, so layout/extblock.py adds it to the GDS. The planted layout
fault tests/faults/mirror_column_short.patch leaves columns of the tail
mirror unconnected, and LVS catches it.

## Output stage layout

hb_stage3 is drawn by layout/hb_stage3.tcl in the same way (PNG in
doc/hb_stage3_layout.png). The pair M1 and M2 is placed as in stage 1, with
its units 1 um apart because neighbouring drains of the two devices face
each other and their coupling loads both outputs. The tails sit in one row
that reads the same from both ends (M3 M4 M5 M6 M4 M3, M7, then the mirror
image), with a dummy finger at each end, so every tail has its centroid at
the middle. The loads R1 and R2 are split and placed A B B A between two
dummies, and R3 has a dummy at each end. The tail buses reach the pair's
source buses on Metal4, clear of R3.

The row of signoff/hb_stage3.toml is the stage's bandwidth from stage 2's
outputs to the switch quad, with stage 2 and its bias from hb_bias in front
and hb_cmfb closing the common mode. With stage 1's pole near 155 MHz and
stage 2's at 120 MHz or more, 60 MHz here keeps the cascade above the 45
MHz the drawn macro needs. The table below gives the figures of one whole
`signoff run signoff/hb_stage3.toml` on the sources of this commit (SIGNOFF
PASS), extracted with capacitance only.

| Figure | Limit | Result |
|---|---|---|
| DRC (kit's KLayout deck) | no errors | none |
| LVS (Magic and netgen) | match | match |
| Area | | 4436 um2 |
| Stage bandwidth, tt_3v3_27c | at least 60 MHz | 74.2 MHz |
| Stage bandwidth, ss_3v0_m40c | at least 60 MHz | 70.1 MHz |
| Stage bandwidth, ss_3v0_85c | at least 60 MHz | 64.8 MHz |
| Stage bandwidth, ff_3v6_m40c | at least 60 MHz | 85.5 MHz |
| Stage bandwidth, sf_3v6_m40c | at least 60 MHz | 77.3 MHz |

## Common-mode amplifier layout

hb_cmfb is drawn by layout/hb_cmfb.tcl in the same way (PNG in
doc/hb_cmfb_layout.png). The cell is built in rows, each with its gate
contacts below it and its drains and sources above it, and Metal3 buses
between the rows are joined by Metal4 straps outside them. The NMOS row
holds M9 and M10 in halves placed A B B A between two dummies, then M1, M3,
M4 and the switch replica M2. The PMOS tails M6 and M11 are in halves placed
A B B A with the diode M5 in the middle, and the error pair M7 and M8 in
halves placed A B B A between two dummies. Both PMOS rows share one n-well,
tied to vdd at each row end. The sense resistors R1 and R2 are each four
strips in series, interleaved A B B A A B B A between two dummies, which LVS
merges back into one device each. R3 is two strips in series, and R4 and R5
stand side by side between two dummies. C1 and C2 stand side by side with
C3 beside them, their top plates brought out on TopMetal1. A substrate ring
ties the substrate to vss.

The layout's sign-off is signoff/hb_cmfb.toml. Its row is the phase margin
of the common-mode loop, from a Tian probe at vctl with hb_stage3 and the
switch quad as load (benches/cmfb_loop.sp). The locked limit of 55 degrees
holds with every cell from its schematic, and the drawn cell is held to 60
degrees to leave room for its wiring. The table below gives the figures of
one whole `signoff run signoff/hb_cmfb.toml` on the sources of this commit
(SIGNOFF PASS), extracted with capacitance only, beside the same bench on
the schematic.

| Figure | Limit | Schematic | Extracted |
|---|---|---|---|
| DRC (kit's KLayout deck) | no errors | | none |
| LVS (Magic and netgen) | match | | match |
| Area | | | 13155 um2 |
| Phase margin, tt_3v3_27c | at least 60 deg | 71.6 deg | 70.8 deg |
| Phase margin, ss_3v0_m40c | at least 60 deg | 67.9 deg | 67.4 deg |
| Phase margin, ss_3v0_85c | at least 60 deg | 75.3 deg | 74.3 deg |
| Phase margin, ff_3v6_m40c | at least 60 deg | 65.4 deg | 65.1 deg |
| Phase margin, sf_3v6_m40c | at least 60 deg | 65.9 deg | 65.6 deg |
| Crossover, tt_3v3_27c | | 14.6 MHz | 13.6 MHz |
| Crossover, ss_3v0_m40c | | 16.5 MHz | 15.3 MHz |
| Crossover, ss_3v0_85c | | 10.5 MHz | 9.8 MHz |
| Crossover, ff_3v6_m40c | | 21.8 MHz | 20.1 MHz |
| Crossover, sf_3v6_m40c | | 19.6 MHz | 18.1 MHz |

signoff/hogback.toml simulates the extracted cell in every whole-amplifier
row. The planted fault replica_shift_length shortens the shift resistor R3
in both the schematic and the layout script, so it changes the extracted
cell that those rows simulate.

## Bias layout

hb_bias is drawn by layout/hb_bias.tcl in rows as hb_cmfb is (PNG in
doc/hb_bias_layout.png). The NMOS row holds the start-up devices at its
left end, the iref mirror, the cascodes M19 and M20, and M25 and M26 in
halves placed A B B A between two dummies. The constant-gm core is one row
of 40 two-finger units of M11 and M12, placed B B A B B eight times between
two dummies, so both devices have their centroid at the middle. The first
PMOS row holds the reference M3 and its copies M7, M9 and M21, halves placed
about M21 between two dummies, and the core mirror with M13 and M14 in
four units each about M15 and M5. The second holds the branch sources M28
to M31 placed A B C D D C B A and the OTA pair M23 and M24 in halves placed
A B B A, each group between two dummies. Both rows share one vdd n-well,
with a well tie under each row. The cascodes M4, M8, M10 and M22 repeat
the order of the reference row, each unit in its own well tied to its
source. R1 stands between two dummies, and R2 and R3 are six strips in
series each, interleaved strip by strip between two dummies. The bandgap
diodes form a 3 x 3 array of the kit's pnpMPA with Q1 in the middle and
the eight units of Q2 around it, and C1 stands beside them. The start-up
nets carry a few microamperes, so their buses stop at their own devices.

The row of signoff/hb_bias.toml is the start-up from a 1 us ramp of vdd
and iref, with the real stage loads (benches/bias_startup.sp). It reports
the time for ib1 and ibf to stay within 5% of their final values, and
counts a dead core, or a bandgap left with no voltage across R4, as never
settled. The table below gives the figures of the sources of this commit,
extracted with capacitance only, beside the same bench on the schematic.

| Figure | Limit | Schematic | Extracted |
|---|---|---|---|
| DRC (kit's KLayout deck) | no errors | | none |
| LVS (Magic and netgen) | match | | match |
| Area | | | 36845 um2 |
| Start-up, tt_3v3_27c | at most 10 us | 4.4 us | 18.1 us |
| Start-up, ss_3v0_m40c | at most 10 us | never | never |
| Start-up, ss_3v0_85c | at most 10 us | 2.3 us | 2.8 us |
| Start-up, ff_3v6_m40c | at most 10 us | never | never |
| Start-up, sf_3v6_m40c | at most 10 us | never | never |

At the three cold corners the bandgap stays where both diodes are off, with
ibf near 12 uA and no voltage across R4, on the schematic as on the
layout. The start-up trips near 12 uA a branch, which is the current that
R2 and R3 alone draw there (0.57 to 0.63 V over 49.2 kohm), so it lets go.
At tt_3v3_27c the same state is met on the way up and left slowly, at a
rate set by sub-millivolt offsets of the OTA and by some 100 fF on the
start-up nets. The start-up needs a trip between that current and the
working one at every corner, which is a change of the schematic.

signoff/hogback.toml simulates the extracted cell in every whole-amplifier
row. With it, level_drop is 1.315 V at tt_3v3_27c (1.321 V from the
schematic), and the ac row gives 23.01 dB and 46.6 MHz at ss_3v0_85c. The
bgloop row at ff_3v6_m40c finds no crossover, because its operating point
lands in the state with both diodes off (loop gain -12.9 dB at 1 kHz,
against 61.9 degrees of margin from the schematic, whose operating point
finds the working state). Every gauge of the headroom row resolves at
tt_3v3_27c with the cell extracted.

## Use

    make            # netlists, then the whole amplifier at tt_3v3_27c
    make layout     # every cell with a layout script, in build/layout/
    make plot       # doc/CELL_layout.png of every drawn cell
    make flow       # hb_testctrl through the stock OpenROAD flow
    make plots      # datasheet plots from the last whole signoff run
    make crossed    # every bench at the crossed corners, about 40 min
    make check      # everything from source, tests, and signoff run

`make` prints gain, bandwidth, noise and supply current at the typical corner
(`CORNER=ss_3v0_85c make` for another locked corner). `make check` netlists
every cell, draws every cell that has a layout script, synthesises the test
logic, runs the Python tests and the logic bench, then runs `signoff run`
whole on every configuration in signoff/ (scripts/signoff_all.sh). Each
drawn cell's configuration runs on one core, side by side with
signoff/hogback.toml on every core of `nproc`. Each run writes its output to
build/check/NAME.log, which is printed when the run ends. The target then
prints every verdict and signoff/pending, and fails when a configuration
ends in SIGNOFF FAIL or its run exits non-zero.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | every simulation |
| xschem | leaf-cell schematics and their netlists |
| Magic | layout of the drawn cells with the kit's device generators |
| KLayout (Python module) | EXTBlock on the GDS, layout plot |
| Yosys, Icarus Verilog | synthesis and bench of the test logic |
| OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME | place and route of the test logic at the slow and fast corners |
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
| layout/ | Magic script of each drawn cell, their shared drawing procedures, GDS fix-up |
| rtl/, tb/, syn/ | test logic, its bench, its synthesis script and its flow script |
| benches/ | ngspice testbenches, block benches and bench scripts |
| hogback/ | allocation program, characterisation, model, test procedure, measurements |
| scripts/ | mapped Verilog to SPICE, layout and datasheet plots |
| doc/ | datasheet and its plots, allocation record, design review, design failures |
| signoff/ | sign-off configuration, locked limits, pending list |
| sweeps/ | configuration of the crossed corners, outside CI |
