v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_bias: reference mirrors, constant-gm core and bandgap current} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=ib1}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=ib2}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=ib3}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=ibcm}
C {iopin.sym} -400 10 0 0 {name=p8 lab=ibf}
C {iopin.sym} -400 40 0 0 {name=p9 lab=bgo}
C {iopin.sym} -400 70 0 0 {name=p10 lab=bgi}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, pin near 1.1 V at 50 uA} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {50 uA into the PMOS reference branch} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 1 {name=l10 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 740 30 0 0 {name=l11 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS reference diode} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1060 0 0 1 {name=l14 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1100 30 0 0 {name=l15 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1100 0 0 0 {name=l16 sig_type=std_logic lab=pg1}
T {PMOS cascode diode, own well so body effect does not starve M2} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 220 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 220 0 1 {name=l18 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 20 220 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {ib2 output, a quarter of the core branch} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 220 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 220 0 1 {name=l26 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 740 250 0 0 {name=l27 sig_type=std_logic lab=y3}
C {lab_pin.sym} 740 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {ib3 source} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 220 0 0 {name=M8 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l29 sig_type=std_logic lab=y3}
C {lab_pin.sym} 1060 220 0 1 {name=l30 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1100 250 0 0 {name=l31 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 1100 220 0 0 {name=l32 sig_type=std_logic lab=y3}
T {ib3 cascode, own well like M4} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M9 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 440 0 1 {name=l34 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 20 470 0 0 {name=l35 sig_type=std_logic lab=y4}
C {lab_pin.sym} 20 440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {ibcm source} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l37 sig_type=std_logic lab=y4}
C {lab_pin.sym} 340 440 0 1 {name=l38 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 380 470 0 0 {name=l39 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 380 440 0 0 {name=l40 sig_type=std_logic lab=y4}
T {ibcm cascode, own well like M4} 420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 440 0 0 {name=M11 l=0.9u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l41 sig_type=std_logic lab=nc}
C {lab_pin.sym} 700 440 0 1 {name=l42 sig_type=std_logic lab=nc}
C {lab_pin.sym} 740 470 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 440 0 0 {name=l44 sig_type=std_logic lab=vss}
T {core diode at 4 x ib1, area for the gain mismatch} 780 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 440 0 0 {name=M12 l=0.9u w=640u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 410 0 0 {name=l45 sig_type=std_logic lab=d12}
C {lab_pin.sym} 1060 440 0 1 {name=l46 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1100 470 0 0 {name=l47 sig_type=std_logic lab=r}
C {lab_pin.sym} 1100 440 0 0 {name=l48 sig_type=std_logic lab=vss}
T {core device, 4 x M11} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R1 w=8u l=11.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l49 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 690 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Rb 390 ohm sets gm of M11 near 1/Rb, 190 uA at tt} 60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=M13 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l52 sig_type=std_logic lab=pc}
C {lab_pin.sym} 380 690 0 0 {name=l53 sig_type=std_logic lab=pc}
C {lab_pin.sym} 380 660 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {core PMOS mirror at 4 x ib1, long for supply rejection} 420 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=M14 l=2u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 660 0 1 {name=l56 sig_type=std_logic lab=pc}
C {lab_pin.sym} 740 690 0 0 {name=l57 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 740 660 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {core PMOS mirror} 780 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 660 0 0 {name=M15 l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l60 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1100 690 0 0 {name=l61 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1100 660 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {ib1 output, a quarter of the core branch} 1140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M16 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 880 0 1 {name=l64 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 880 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {start-up pull-up, 2.5 uA, so the core
has no off state in gmin stepping} 60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 880 0 0 {name=M17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 0 {name=l67 sig_type=std_logic lab=st}
C {lab_pin.sym} 340 880 0 1 {name=l68 sig_type=std_logic lab=nc}
C {lab_pin.sym} 380 910 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 880 0 0 {name=l70 sig_type=std_logic lab=vss}
T {releases start-up once the core runs} 420 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 880 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 850 0 0 {name=l71 sig_type=std_logic lab=pc}
C {lab_pin.sym} 700 880 0 1 {name=l72 sig_type=std_logic lab=st}
C {lab_pin.sym} 740 910 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 880 0 0 {name=l74 sig_type=std_logic lab=vss}
T {start-up kick into the core mirror} 780 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 880 0 0 {name=M19 l=0.9u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l75 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1060 880 0 1 {name=l76 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 1100 910 0 0 {name=l77 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1100 880 0 0 {name=l78 sig_type=std_logic lab=vss}
T {cascode diode, biases M20} 1140 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=M20 l=0.9u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l79 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 1100 0 1 {name=l80 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 20 1130 0 0 {name=l81 sig_type=std_logic lab=d12}
C {lab_pin.sym} 20 1100 0 0 {name=l82 sig_type=std_logic lab=vss}
T {cascode, holds M12 at the Vds of M11 against DIBL} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 1 {name=l92 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 20 1350 0 0 {name=l93 sig_type=std_logic lab=y5}
C {lab_pin.sym} 20 1320 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {bandgap OTA tail, 25 uA from the reference} 60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1320 0 0 {name=M22 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1290 0 0 {name=l95 sig_type=std_logic lab=y5}
C {lab_pin.sym} 340 1320 0 1 {name=l96 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 380 1350 0 0 {name=l97 sig_type=std_logic lab=bgt}
C {lab_pin.sym} 380 1320 0 0 {name=l98 sig_type=std_logic lab=y5}
T {tail cascode, own well like M4} 420 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1320 0 0 {name=M23 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1290 0 0 {name=l99 sig_type=std_logic lab=bgt}
C {lab_pin.sym} 700 1320 0 1 {name=l100 sig_type=std_logic lab=bga}
C {lab_pin.sym} 740 1350 0 0 {name=l101 sig_type=std_logic lab=bgd}
C {lab_pin.sym} 740 1320 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {OTA pair, PMOS for the 0.70 to 0.88 V diode level, large for offset} 780 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1320 0 0 {name=M24 l=4u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1290 0 0 {name=l103 sig_type=std_logic lab=bgt}
C {lab_pin.sym} 1060 1320 0 1 {name=l104 sig_type=std_logic lab=bgb}
C {lab_pin.sym} 1100 1350 0 0 {name=l105 sig_type=std_logic lab=bgo}
C {lab_pin.sym} 1100 1320 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {OTA pair, matched to M23} 1140 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1540 0 0 {name=M25 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l107 sig_type=std_logic lab=bgd}
C {lab_pin.sym} -20 1540 0 1 {name=l108 sig_type=std_logic lab=bgd}
C {lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1540 0 0 {name=l110 sig_type=std_logic lab=vss}
T {OTA mirror diode, long for offset} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1540 0 0 {name=M26 l=8u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=l111 sig_type=std_logic lab=bgo}
C {lab_pin.sym} 340 1540 0 1 {name=l112 sig_type=std_logic lab=bgd}
C {lab_pin.sym} 380 1570 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1540 0 0 {name=l114 sig_type=std_logic lab=vss}
T {OTA mirror output} 420 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1540 0 0 {name=C1 model=cap_cmim w=44.8u l=44.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1510 0 0 {name=l115 sig_type=std_logic lab=bgo}
C {lab_pin.sym} 720 1570 0 0 {name=l116 sig_type=std_logic lab=vss}
T {3 pF, dominant pole of the bandgap loop, 60 degrees took more than 2 pF once drawn} 780 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1540 0 0 {name=M27 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 0 {name=l117 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 1060 1540 0 1 {name=l118 sig_type=std_logic lab=bgi}
C {lab_pin.sym} 1100 1570 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 1540 0 0 {name=l120 sig_type=std_logic lab=vss}
T {second stage, sets the branch gate} 1140 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1760 0 0 {name=M28 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1760 0 1 {name=l122 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 20 1790 0 0 {name=l123 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 20 1760 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {branch gate diode} 60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1760 0 0 {name=M29 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1760 0 1 {name=l126 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 380 1790 0 0 {name=l127 sig_type=std_logic lab=bga}
C {lab_pin.sym} 380 1760 0 0 {name=l128 sig_type=std_logic lab=vdd}
T {branch A source, about 26.5 uA} 420 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1760 0 0 {name=M30 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 1760 0 1 {name=l130 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 740 1790 0 0 {name=l131 sig_type=std_logic lab=bgb}
C {lab_pin.sym} 740 1760 0 0 {name=l132 sig_type=std_logic lab=vdd}
T {branch B source, matched to M29} 780 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1760 0 0 {name=M31 l=4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1730 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1760 0 1 {name=l134 sig_type=std_logic lab=bgg}
C {lab_pin.sym} 1100 1790 0 0 {name=l135 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 1100 1760 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {ibf output, Vbg / R1 for the level of stage 3} 1140 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 0 1980 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2u l=0.7u m=1}
C {lab_pin.sym} 20 1950 0 0 {name=l137 sig_type=std_logic lab=bga}
C {lab_pin.sym} -20 1980 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2010 0 0 {name=l139 sig_type=std_logic lab=vss}
T {bandgap diode, one unit} 60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 360 1980 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=2u l=0.7u m=8}
C {lab_pin.sym} 380 1950 0 0 {name=l140 sig_type=std_logic lab=bgc}
C {lab_pin.sym} 340 1980 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2010 0 0 {name=l142 sig_type=std_logic lab=vss}
T {bandgap diode, eight units} 420 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 1980 0 0 {name=R2 w=1u l=189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 1950 0 0 {name=l143 sig_type=std_logic lab=bga}
C {lab_pin.sym} 720 2010 0 0 {name=l144 sig_type=std_logic lab=vss}
T {R1a 49.2 kohm, Vbe / R1 part} 780 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 1980 0 0 {name=R3 w=1u l=189u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 1950 0 0 {name=l145 sig_type=std_logic lab=bgb}
C {lab_pin.sym} 1080 2010 0 0 {name=l146 sig_type=std_logic lab=vss}
T {R1b, matched to R2} 1140 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R4 w=1u l=23.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 0 {name=l147 sig_type=std_logic lab=bgb}
C {lab_pin.sym} 0 2230 0 0 {name=l148 sig_type=std_logic lab=bgc}
T {R2 6.0 kohm, VT ln 8 / R2 part, sets the zero tc} 60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3080 0 0 {name=M37 l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3050 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3080 0 1 {name=l301 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 20 3110 0 0 {name=l302 sig_type=std_logic lab=bga}
C {lab_pin.sym} 20 3080 0 0 {name=l303 sig_type=std_logic lab=vdd}
T {about 0.5 uA into node A, so the state with both diodes off cannot hold} 60 3030 0 0 0.2 0.2 {}
