# Hogback loop amplifier

Hogback is the baseband error amplifier of one channel of a Cartesian-feedback
transmitter. It is a hard macro in IHP SG13G2 built from sg13_hv devices, for a
3.0 to 3.6 V supply over -40 to 85 C. Input noise at 1 MHz comes first, at a
gain of 23.5 dB from a 100 ohm source to a switch-quad mixer load.

Three source-degenerated NMOS differential stages with rppd loads are
DC-coupled, with no global feedback. Each stage's degeneration sets its
return difference, and the three are chosen by a geometric program
(hogback/allocation.py, record in doc/allocation.rst). Stages 1 and 2 are
biased from a cascoded constant-gm core, so their gm follows 1/R of its rppd
resistor over process and temperature. Stage 3 and the common-mode amplifier
take cascoded copies of a 50 uA reference, and a fixed copy sets the level of
stage 3's input through a bleed in stage 2.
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
 iref -> [hb_bias] -> ib1, ib2 (constant-gm core), ib3, ibcm, ibf (reference copies)
 tclk trst_n tmode tsel[1:0] -> [hb_testctrl] -> 6 x level shifter -> switch enables
 vddd -> [hb_supplyok] -> vddd_ok -> every level shifter; trst_n -> [hb_pulldown]
 ap/an -> [hb_inhold] (about 150 kohm to vdd/2 each)
```

## Results

Each figure below comes from the named testbench, simulated on the schematics
before hb_stage1 was drawn, at tt_3v3_27c (3.3 V, 27 C) with `signoff sim
signoff/hogback.toml BENCH --corner tt_3v3_27c`. The corner rows and mismatch runs are listed in
signoff/pending, with the figures they still miss.

| Figure | Limit | Result | Testbench |
|---|---|---|---|
| Gain, source to load, 1 MHz | 22.5 to 24.5 dB | 23.47 dB | ac |
| Gain in transient, 0.8 V p-p at the load | 22.5 to 24.5 dB | 23.38 dB | function |
| -3 dB bandwidth | at least 30 MHz | 67.0 MHz | ac |
| Input noise at 1 MHz | at most 8 nV/rtHz | 5.02 nV/rtHz | noise |
| IM3, 4.9 and 5.1 MHz, 0.8 V p-p | at most -45 dBc | -54.2 dBc | im3 |
| Common-mode loop phase margin | at least 55 deg | 72.6 deg at 13.1 MHz | cmloop |
| Supply current (reference excluded) | at most 5 mA | 3.63 mA | supply |
| Offset sigma, 30 seeds (stretch) | at most 1.5 mV | 4.85 mV | offset |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | logic (Icarus, RTL) |
| Power-up settling, both supply orders | at most 10 us | 0.1 us | powerup |
| Smallest Vds - Vdsat of a pair, load at +/-0.4 V | at least 0.1 V | 0.161 V (stage 2) | headroom |
| Smallest Vds - Vdsat of a tail, load at +/-0.4 V | at least 0.1 V | 0.394 V (stage 1) | headroom |
| Overdrive of the on switch at the output crest | at least 0.15 V | 0.388 V | headroom |

A partial `signoff run` over the five corners (schematic) gave gains from
22.60 dB (ss_3v0_85c) to 24.28 dB (sf_3v6_m40c), bandwidth of at least
58.9 MHz, noise of at most 5.97 nV/rtHz, IM3 of at most -53.5 dBc and
common-mode phase margin of at least 65.9 degrees at the corners it reached.
The headroom bench, run alone at each of the five corners, meets its rows at
all of them. The smallest pair margin is
0.101 V (stage 2 at ss_3v0_m40c), the smallest tail margin 0.191 V (stage 1
at ss_3v0_85c) and the smallest crest overdrive 0.349 V (ss_3v0_85c).
Stage 1's margins come from gauge devices held at its node voltages, so they
stay readable once the stage is extracted, and err low by up to 42 mV.
The gain over mismatch falls to 22.25 dB at ss_3v0_85c. The testmode
transient stops with 'timestep too small' before its last reading, and so do
two of the powerup corners, so test_gain and startup are not measured yet.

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
the extracted figures (capacitance only).

| Figure | Limit | Result |
|---|---|---|
| DRC (kit's KLayout deck) | no errors | none |
| LVS (Magic and netgen) | match | match |
| Area | | 3163 um2 (43.4 by 78.4 um with the ring) |
| Stage noise at 1 MHz, tt_3v3_27c | at most 7.0 nV/rtHz | 4.01 nV/rtHz |
| Stage noise at 1 MHz, ss_3v0_m40c | at most 7.0 nV/rtHz | 3.67 nV/rtHz |
| Stage noise at 1 MHz, ss_3v0_85c | at most 7.0 nV/rtHz | 4.71 nV/rtHz |
| Stage noise at 1 MHz, ff_3v6_m40c | at most 7.0 nV/rtHz | 3.30 nV/rtHz |
| Stage noise at 1 MHz, sf_3v6_m40c | at most 7.0 nV/rtHz | 3.49 nV/rtHz |

The same bench on the schematic gives 4.18 nV/rtHz at tt_3v3_27c. The
difference comes from the model, which treats one device of ng = 20
differently from the twenty single-finger devices that are extracted.
signoff/hogback.toml simulates the extracted stage in every whole-amplifier
row. With it, the ac testbench gives 23.42 dB and 66.4 MHz, and the noise
testbench 4.89 nV/rtHz, at tt_3v3_27c.

Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
see a resistor, so layout/extblock.py adds it to the GDS. The planted layout
fault tests/faults/mirror_column_short.patch leaves columns of the tail
mirror unconnected, and LVS catches it.

## Use

    make            # netlists, then the whole amplifier at tt_3v3_27c
    make layout     # hb_stage1 in build/layout/hb_stage1.gds
    make plot       # doc/hb_stage1_layout.png from that GDS
    make check      # everything from source, tests, and signoff run

`make` prints gain, bandwidth, noise and supply current at the typical corner
(`CORNER=ss_3v0_85c make` for another locked corner). `make check` netlists
every cell, draws hb_stage1, synthesises the test logic, runs the Python
tests and the logic bench, then runs `signoff run` whole on
signoff/hb_stage1.toml and signoff/hogback.toml, prints signoff/pending, and
fails on SIGNOFF FAIL.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | every simulation |
| xschem | leaf-cell schematics and their netlists |
| Magic | layout of hb_stage1 with the kit's device generators |
| KLayout (Python module) | EXTBlock on the GDS, layout plot |
| Yosys, Icarus Verilog | synthesis and bench of the test logic |
| Python 3 with numpy, scipy and pytest | allocation, characterisation, test procedure, measurements |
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
| layout/ | Magic script of hb_stage1 and its GDS fix-up |
| rtl/, tb/, syn/ | test logic, its bench and its synthesis script |
| benches/ | ngspice testbenches, block benches and bench scripts |
| hogback/ | allocation program, characterisation, test procedure, measurements |
| scripts/ | mapped Verilog to SPICE, layout plot |
| doc/ | allocation record, design review, design failures, layout plot |
| signoff/ | sign-off configuration, locked limits, pending list |
