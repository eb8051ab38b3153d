v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_atten.sch : test-input attenuator, two matched dividers
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {p side: legs set vdd/2, two strings of 19 units form Rt} 0 -320 0 0 0.3 0.3 {}
T {unit leg, 10 kohm: at least 8 kohm at bcs} 20 -245 0 0 0.2 0.2 {}
T {unit leg, matches the top leg} 20 -145 0 0 0.2 0.2 {}
T {footer, about 30 ohm: rest within 3 mV of vdd/2} 240 -145 0 0 0.2 0.2 {}
T {all 19 units: Rt is 9.5 legs, so k = 1/20} 420 -245 0 0 0.2 0.2 {}
T {all 19 units: second half of Rt} 420 -145 0 0 0.2 0.2 {}
T {opens Rt in normal mode; under 2% of Rt when on} 240 -295 0 0 0.2 0.2 {}
T {n side: same units, strings tie attn to a vdd/2 divider} 0 80 0 0 0.3 0.3 {}
T {matches the p legs} 20 155 0 0 0.2 0.2 {}
T {matches the p legs} 20 255 0 0 0.2 0.2 {}
T {matches M1} 240 255 0 0 0.2 0.2 {}
T {all 19 units: Thevenin equal to the p side} 420 155 0 0 0.2 0.2 {}
T {all 19 units: match the string above} 420 255 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=tin}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=attp}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=attn}
C {ipin.sym} -600 -160 0 0 {name=p6 lab=en}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=attp}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l3 lab=attp}
C {lab_pin.sym} 0 -70 0 0 {name=l4 lab=fp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=M1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l5 lab=fp}
C {lab_pin.sym} 220 -70 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=l7 lab=en}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R3 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=tin}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=pa1}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=R4 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 0 {name=l11 lab=pa1}
C {lab_pin.sym} 480 -170 0 0 {name=l12 lab=pa2}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=R5 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 0 {name=l13 lab=pa2}
C {lab_pin.sym} 560 -170 0 0 {name=l14 lab=pa3}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=R6 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 0 {name=l15 lab=pa3}
C {lab_pin.sym} 640 -170 0 0 {name=l16 lab=pa4}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=R7 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l17 lab=pa4}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=pa5}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R8 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l19 lab=pa5}
C {lab_pin.sym} 800 -170 0 0 {name=l20 lab=pa6}
C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=R9 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -230 0 0 {name=l21 lab=pa6}
C {lab_pin.sym} 880 -170 0 0 {name=l22 lab=pa7}
C {sg13g2_pr/rppd.sym} 960 -200 0 0 {name=R10 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -230 0 0 {name=l23 lab=pa7}
C {lab_pin.sym} 960 -170 0 0 {name=l24 lab=pa8}
C {sg13g2_pr/rppd.sym} 1040 -200 0 0 {name=R11 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -230 0 0 {name=l25 lab=pa8}
C {lab_pin.sym} 1040 -170 0 0 {name=l26 lab=pa9}
C {sg13g2_pr/rppd.sym} 1120 -200 0 0 {name=R12 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=l27 lab=pa9}
C {lab_pin.sym} 1120 -170 0 0 {name=l28 lab=pa10}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=R13 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -230 0 0 {name=l29 lab=pa10}
C {lab_pin.sym} 1200 -170 0 0 {name=l30 lab=pa11}
C {sg13g2_pr/rppd.sym} 1280 -200 0 0 {name=R14 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -230 0 0 {name=l31 lab=pa11}
C {lab_pin.sym} 1280 -170 0 0 {name=l32 lab=pa12}
C {sg13g2_pr/rppd.sym} 1360 -200 0 0 {name=R15 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -230 0 0 {name=l33 lab=pa12}
C {lab_pin.sym} 1360 -170 0 0 {name=l34 lab=pa13}
C {sg13g2_pr/rppd.sym} 1440 -200 0 0 {name=R16 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -230 0 0 {name=l35 lab=pa13}
C {lab_pin.sym} 1440 -170 0 0 {name=l36 lab=pa14}
C {sg13g2_pr/rppd.sym} 1520 -200 0 0 {name=R17 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l37 lab=pa14}
C {lab_pin.sym} 1520 -170 0 0 {name=l38 lab=pa15}
C {sg13g2_pr/rppd.sym} 1600 -200 0 0 {name=R18 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -230 0 0 {name=l39 lab=pa15}
C {lab_pin.sym} 1600 -170 0 0 {name=l40 lab=pa16}
C {sg13g2_pr/rppd.sym} 1680 -200 0 0 {name=R19 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -230 0 0 {name=l41 lab=pa16}
C {lab_pin.sym} 1680 -170 0 0 {name=l42 lab=pa17}
C {sg13g2_pr/rppd.sym} 1760 -200 0 0 {name=R20 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -230 0 0 {name=l43 lab=pa17}
C {lab_pin.sym} 1760 -170 0 0 {name=l44 lab=pa18}
C {sg13g2_pr/rppd.sym} 1840 -200 0 0 {name=R21 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -230 0 0 {name=l45 lab=pa18}
C {lab_pin.sym} 1840 -170 0 0 {name=l46 lab=tp}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=R22 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l47 lab=tin}
C {lab_pin.sym} 400 -70 0 0 {name=l48 lab=pb1}
C {sg13g2_pr/rppd.sym} 480 -100 0 0 {name=R23 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -130 0 0 {name=l49 lab=pb1}
C {lab_pin.sym} 480 -70 0 0 {name=l50 lab=pb2}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=R24 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -130 0 0 {name=l51 lab=pb2}
C {lab_pin.sym} 560 -70 0 0 {name=l52 lab=pb3}
C {sg13g2_pr/rppd.sym} 640 -100 0 0 {name=R25 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -130 0 0 {name=l53 lab=pb3}
C {lab_pin.sym} 640 -70 0 0 {name=l54 lab=pb4}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=R26 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -130 0 0 {name=l55 lab=pb4}
C {lab_pin.sym} 720 -70 0 0 {name=l56 lab=pb5}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=R27 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l57 lab=pb5}
C {lab_pin.sym} 800 -70 0 0 {name=l58 lab=pb6}
C {sg13g2_pr/rppd.sym} 880 -100 0 0 {name=R28 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -130 0 0 {name=l59 lab=pb6}
C {lab_pin.sym} 880 -70 0 0 {name=l60 lab=pb7}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=R29 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -130 0 0 {name=l61 lab=pb7}
C {lab_pin.sym} 960 -70 0 0 {name=l62 lab=pb8}
C {sg13g2_pr/rppd.sym} 1040 -100 0 0 {name=R30 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -130 0 0 {name=l63 lab=pb8}
C {lab_pin.sym} 1040 -70 0 0 {name=l64 lab=pb9}
C {sg13g2_pr/rppd.sym} 1120 -100 0 0 {name=R31 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -130 0 0 {name=l65 lab=pb9}
C {lab_pin.sym} 1120 -70 0 0 {name=l66 lab=pb10}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R32 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l67 lab=pb10}
C {lab_pin.sym} 1200 -70 0 0 {name=l68 lab=pb11}
C {sg13g2_pr/rppd.sym} 1280 -100 0 0 {name=R33 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -130 0 0 {name=l69 lab=pb11}
C {lab_pin.sym} 1280 -70 0 0 {name=l70 lab=pb12}
C {sg13g2_pr/rppd.sym} 1360 -100 0 0 {name=R34 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 -130 0 0 {name=l71 lab=pb12}
C {lab_pin.sym} 1360 -70 0 0 {name=l72 lab=pb13}
C {sg13g2_pr/rppd.sym} 1440 -100 0 0 {name=R35 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -130 0 0 {name=l73 lab=pb13}
C {lab_pin.sym} 1440 -70 0 0 {name=l74 lab=pb14}
C {sg13g2_pr/rppd.sym} 1520 -100 0 0 {name=R36 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -130 0 0 {name=l75 lab=pb14}
C {lab_pin.sym} 1520 -70 0 0 {name=l76 lab=pb15}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=R37 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l77 lab=pb15}
C {lab_pin.sym} 1600 -70 0 0 {name=l78 lab=pb16}
C {sg13g2_pr/rppd.sym} 1680 -100 0 0 {name=R38 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -130 0 0 {name=l79 lab=pb16}
C {lab_pin.sym} 1680 -70 0 0 {name=l80 lab=pb17}
C {sg13g2_pr/rppd.sym} 1760 -100 0 0 {name=R39 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 -130 0 0 {name=l81 lab=pb17}
C {lab_pin.sym} 1760 -70 0 0 {name=l82 lab=pb18}
C {sg13g2_pr/rppd.sym} 1840 -100 0 0 {name=R40 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -130 0 0 {name=l83 lab=pb18}
C {lab_pin.sym} 1840 -70 0 0 {name=l84 lab=tp}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l85 lab=attp}
C {lab_pin.sym} 220 -220 0 0 {name=l86 lab=tp}
C {lab_pin.sym} 180 -250 0 1 {name=l87 lab=en}
C {lab_pin.sym} 220 -250 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R41 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 0 230 0 0 {name=l90 lab=attn}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R42 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l91 lab=attn}
C {lab_pin.sym} 0 330 0 0 {name=l92 lab=fn}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=M3 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l93 lab=fn}
C {lab_pin.sym} 220 330 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l95 lab=en}
C {lab_pin.sym} 220 300 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R43 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 400 230 0 0 {name=l98 lab=na1}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=R44 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 170 0 0 {name=l99 lab=na1}
C {lab_pin.sym} 480 230 0 0 {name=l100 lab=na2}
C {sg13g2_pr/rppd.sym} 560 200 0 0 {name=R45 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 170 0 0 {name=l101 lab=na2}
C {lab_pin.sym} 560 230 0 0 {name=l102 lab=na3}
C {sg13g2_pr/rppd.sym} 640 200 0 0 {name=R46 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 170 0 0 {name=l103 lab=na3}
C {lab_pin.sym} 640 230 0 0 {name=l104 lab=na4}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R47 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l105 lab=na4}
C {lab_pin.sym} 720 230 0 0 {name=l106 lab=na5}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R48 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l107 lab=na5}
C {lab_pin.sym} 800 230 0 0 {name=l108 lab=na6}
C {sg13g2_pr/rppd.sym} 880 200 0 0 {name=R49 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 170 0 0 {name=l109 lab=na6}
C {lab_pin.sym} 880 230 0 0 {name=l110 lab=na7}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R50 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 170 0 0 {name=l111 lab=na7}
C {lab_pin.sym} 960 230 0 0 {name=l112 lab=na8}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=R51 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 0 {name=l113 lab=na8}
C {lab_pin.sym} 1040 230 0 0 {name=l114 lab=na9}
C {sg13g2_pr/rppd.sym} 1120 200 0 0 {name=R52 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 170 0 0 {name=l115 lab=na9}
C {lab_pin.sym} 1120 230 0 0 {name=l116 lab=na10}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R53 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l117 lab=na10}
C {lab_pin.sym} 1200 230 0 0 {name=l118 lab=na11}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=R54 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 170 0 0 {name=l119 lab=na11}
C {lab_pin.sym} 1280 230 0 0 {name=l120 lab=na12}
C {sg13g2_pr/rppd.sym} 1360 200 0 0 {name=R55 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 170 0 0 {name=l121 lab=na12}
C {lab_pin.sym} 1360 230 0 0 {name=l122 lab=na13}
C {sg13g2_pr/rppd.sym} 1440 200 0 0 {name=R56 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 170 0 0 {name=l123 lab=na13}
C {lab_pin.sym} 1440 230 0 0 {name=l124 lab=na14}
C {sg13g2_pr/rppd.sym} 1520 200 0 0 {name=R57 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 170 0 0 {name=l125 lab=na14}
C {lab_pin.sym} 1520 230 0 0 {name=l126 lab=na15}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R58 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l127 lab=na15}
C {lab_pin.sym} 1600 230 0 0 {name=l128 lab=na16}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=R59 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l129 lab=na16}
C {lab_pin.sym} 1680 230 0 0 {name=l130 lab=na17}
C {sg13g2_pr/rppd.sym} 1760 200 0 0 {name=R60 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 170 0 0 {name=l131 lab=na17}
C {lab_pin.sym} 1760 230 0 0 {name=l132 lab=na18}
C {sg13g2_pr/rppd.sym} 1840 200 0 0 {name=R61 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 170 0 0 {name=l133 lab=na18}
C {lab_pin.sym} 1840 230 0 0 {name=l134 lab=attn}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R62 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l135 lab=attn}
C {lab_pin.sym} 400 330 0 0 {name=l136 lab=nb1}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=R63 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l137 lab=nb1}
C {lab_pin.sym} 480 330 0 0 {name=l138 lab=nb2}
C {sg13g2_pr/rppd.sym} 560 300 0 0 {name=R64 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 270 0 0 {name=l139 lab=nb2}
C {lab_pin.sym} 560 330 0 0 {name=l140 lab=nb3}
C {sg13g2_pr/rppd.sym} 640 300 0 0 {name=R65 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 270 0 0 {name=l141 lab=nb3}
C {lab_pin.sym} 640 330 0 0 {name=l142 lab=nb4}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=R66 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l143 lab=nb4}
C {lab_pin.sym} 720 330 0 0 {name=l144 lab=nb5}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R67 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l145 lab=nb5}
C {lab_pin.sym} 800 330 0 0 {name=l146 lab=nb6}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=R68 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 270 0 0 {name=l147 lab=nb6}
C {lab_pin.sym} 880 330 0 0 {name=l148 lab=nb7}
C {sg13g2_pr/rppd.sym} 960 300 0 0 {name=R69 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 270 0 0 {name=l149 lab=nb7}
C {lab_pin.sym} 960 330 0 0 {name=l150 lab=nb8}
C {sg13g2_pr/rppd.sym} 1040 300 0 0 {name=R70 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 270 0 0 {name=l151 lab=nb8}
C {lab_pin.sym} 1040 330 0 0 {name=l152 lab=nb9}
C {sg13g2_pr/rppd.sym} 1120 300 0 0 {name=R71 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 270 0 0 {name=l153 lab=nb9}
C {lab_pin.sym} 1120 330 0 0 {name=l154 lab=nb10}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R72 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l155 lab=nb10}
C {lab_pin.sym} 1200 330 0 0 {name=l156 lab=nb11}
C {sg13g2_pr/rppd.sym} 1280 300 0 0 {name=R73 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 270 0 0 {name=l157 lab=nb11}
C {lab_pin.sym} 1280 330 0 0 {name=l158 lab=nb12}
C {sg13g2_pr/rppd.sym} 1360 300 0 0 {name=R74 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 270 0 0 {name=l159 lab=nb12}
C {lab_pin.sym} 1360 330 0 0 {name=l160 lab=nb13}
C {sg13g2_pr/rppd.sym} 1440 300 0 0 {name=R75 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 270 0 0 {name=l161 lab=nb13}
C {lab_pin.sym} 1440 330 0 0 {name=l162 lab=nb14}
C {sg13g2_pr/rppd.sym} 1520 300 0 0 {name=R76 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 270 0 0 {name=l163 lab=nb14}
C {lab_pin.sym} 1520 330 0 0 {name=l164 lab=nb15}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R77 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l165 lab=nb15}
C {lab_pin.sym} 1600 330 0 0 {name=l166 lab=nb16}
C {sg13g2_pr/rppd.sym} 1680 300 0 0 {name=R78 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 270 0 0 {name=l167 lab=nb16}
C {lab_pin.sym} 1680 330 0 0 {name=l168 lab=nb17}
C {sg13g2_pr/rppd.sym} 1760 300 0 0 {name=R79 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 270 0 0 {name=l169 lab=nb17}
C {lab_pin.sym} 1760 330 0 0 {name=l170 lab=nb18}
C {sg13g2_pr/rppd.sym} 1840 300 0 0 {name=R80 w=1u l=38.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 270 0 0 {name=l171 lab=nb18}
C {lab_pin.sym} 1840 330 0 0 {name=l172 lab=fn}
