v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_stage2: second gain stage} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=ib2}
C {iopin.sym} -400 10 0 0 {name=p8 lab=ibf}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.9u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair: 0.25 mA a side, L 0.9 um for L mismatch, core density} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2 l=0.9u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair: matched to M1} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=2u l=3.793u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=tail}
T {Rs2 527 ohm, F2 2.77 from the allocation run} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R4 w=2u l=3.793u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=tail}
T {Rs2 527 ohm, matched to R3} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=2u l=13.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=outp}
T {RL2 1.8 kohm, gain 1.7 at F2, 2 um wide for the match} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=R2 w=2u l=13.62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 0 {name=l15 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 360 250 0 0 {name=l16 sig_type=std_logic lab=outn}
T {RL2 1.8 kohm} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R0 w=2u l=8.33u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l18 sig_type=std_logic lab=cm2}
T {shared 1.114 kohm, 0.81 mA at tt, sets stage 3 gate} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M3 l=2u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 220 0 1 {name=l20 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 1100 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l22 sig_type=std_logic lab=vss}
T {tail: 10 x ib2 = 0.5 mA, L 2 um for output resistance and match} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l23 sig_type=std_logic lab=ib2}
C {lab_pin.sym} -20 440 0 1 {name=l24 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {diode for ib2 (constant-gm copy, 48 uA)} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=M5 l=2u w=6.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l31 sig_type=std_logic lab=ibf}
C {lab_pin.sym} -20 660 0 1 {name=l32 sig_type=std_logic lab=ib2}
C {lab_pin.sym} 20 690 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l34 sig_type=std_logic lab=vss}
T {0.4 x ib2 taken from the fixed ibf} 60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l35 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 340 660 0 1 {name=l36 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 380 690 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 660 0 0 {name=l38 sig_type=std_logic lab=vss}
T {diode for the rest, ibf - 0.4 ib2} 420 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 660 0 0 {name=M7 l=2u w=180u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l39 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 700 660 0 1 {name=l40 sig_type=std_logic lab=ibf}
C {lab_pin.sym} 740 690 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 660 0 0 {name=l42 sig_type=std_logic lab=vss}
T {bleed 45 x M6, over-cancels ib2 so R0 offsets the load drop of RL2} 780 610 0 0 0.2 0.2 {}
