v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_stage3: output stage, split tail steered by vctl} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=ib3}
C {iopin.sym} -400 10 0 0 {name=p8 lab=vctl}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair: about 0.95 mA a side, L 0.45 um because longer costs bandwidth the drawn macro needs} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2 l=0.45u w=160u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair: matched to M1} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=2u l=4.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=ra}
T {Rdeg3 1.58 kohm between sources, no DC current: R3, R8, R9 in series} 780 -50 0 0 0.2 0.2 {}
T {(F3 about 9 from the allocation run); R3 and R9 rppd 0.66 kohm each} 780 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 720 440 0 0 {name=R8 w=10u l=1.71u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 410 0 0 {name=l35 sig_type=std_logic lab=ra}
C {lab_pin.sym} 720 470 0 0 {name=l36 sig_type=std_logic lab=rb}
T {rhigh 0.25 kohm, -2300 ppm/K and +/-25% sheet against rppd's +170 ppm/K and +/-10%:} 780 390 0 0 0.2 0.2 {}
T {RL3/Rdeg3 rises with temperature against gm3's fall, and falls with sheet against F3's rise} 780 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 440 0 0 {name=R9 w=2u l=4.86u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 410 0 0 {name=l37 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1080 470 0 0 {name=l38 sig_type=std_logic lab=sn}
T {second rppd half of Rdeg3, matched to R3} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R1 w=2u l=12.845u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=outp}
T {RL3 1.7 kohm, output pole near 80 MHz} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R2 w=2u l=12.845u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=outn}
T {RL3 1.7 kohm} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=M3 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l15 sig_type=std_logic lab=sp}
C {lab_pin.sym} 340 220 0 1 {name=l16 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 380 250 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 220 0 0 {name=l18 sig_type=std_logic lab=vss}
T {fixed tail: 13 x ib3, about 70% of the side current, wide for Vdsat} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 220 0 0 {name=M4 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l19 sig_type=std_logic lab=sn}
C {lab_pin.sym} 700 220 0 1 {name=l20 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 740 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 220 0 0 {name=l22 sig_type=std_logic lab=vss}
T {fixed tail: matched to M3} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M5 l=1u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l23 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1060 220 0 1 {name=l24 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 1100 250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {steered tail: about 30%, set by the cmfb loop, 50 um for a Vdsat near 0.33 V hot} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M6 l=1u w=50u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l27 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 440 0 1 {name=l28 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 20 470 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l30 sig_type=std_logic lab=vss}
T {steered tail: matched to M5} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 440 0 0 {name=M7 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l31 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 340 440 0 1 {name=l32 sig_type=std_logic lab=ib3}
C {lab_pin.sym} 380 470 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 440 0 0 {name=l34 sig_type=std_logic lab=vss}
T {diode for ib3 (50 uA)} 420 390 0 0 0.2 0.2 {}
