v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_stage1: input stage, constant-gm biased} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=ib1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.9u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pair: 0.5 mA a side, L 0.9 um for L mismatch and flicker} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=M2 l=0.9u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 380 30 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair: matched to M1, density and L of the core device} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=R3 w=16u l=1.688u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 sig_type=std_logic lab=sp}
C {lab_pin.sym} 720 30 0 0 {name=l10 sig_type=std_logic lab=tail}
T {Rs1 31.8 ohm, F1 1.22 from the allocation run, wide for the 0.5 mA} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R4 w=16u l=1.688u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l11 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 30 0 0 {name=l12 sig_type=std_logic lab=tail}
T {Rs1 31.8 ohm, matched to R3} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R1 w=4u l=19.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l13 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 0 250 0 0 {name=l14 sig_type=std_logic lab=outp}
T {RL1 1.3 kohm, gain 5.6 at F1, 4 um wide for offset} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 220 0 0 {name=R2 w=4u l=19.76u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 190 0 0 {name=l15 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 360 250 0 0 {name=l16 sig_type=std_logic lab=outn}
T {RL1 1.3 kohm} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R0 w=4u l=6.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l18 sig_type=std_logic lab=cm1}
T {shared 420 ohm, sets stage 2 input level for its Vds} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M3 l=2u w=320u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 220 0 1 {name=l20 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 1100 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l22 sig_type=std_logic lab=vss}
T {tail: 20 x ib1 = 1 mA, L 2 um for output resistance and match} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l23 sig_type=std_logic lab=ib1}
C {lab_pin.sym} -20 440 0 1 {name=l24 sig_type=std_logic lab=ib1}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {diode for ib1 (50 uA)} 60 390 0 0 0.2 0.2 {}
