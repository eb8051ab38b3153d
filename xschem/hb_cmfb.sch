v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hb_cmfb: output common-mode loop with switch-replica reference} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=vctl}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=ibcm}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=154.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sense}
T {sense 40 kohm, loads RL3 by 4%} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R2 w=1u l=154.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 30 0 0 {name=l4 sig_type=std_logic lab=sense}
T {sense 40 kohm, matched to R1} 420 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C1 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 720 30 0 0 {name=l6 sig_type=std_logic lab=sense}
T {bypass about 50 fF, cancels the divider pole} 780 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C2 model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 30 0 0 {name=l8 sig_type=std_logic lab=sense}
T {bypass, matched to C1} 1140 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 220 0 0 {name=M1 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l9 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} -20 220 0 1 {name=l10 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 20 250 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=vss}
T {diode for ibcm (50 uA): eight 2 um units at L 2 um, M3 and M4 exact ratios, Vgs low for hb_bias M10} 60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 220 0 0 {name=M2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 250 0 0 {name=l15 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 380 220 0 0 {name=l16 sig_type=std_logic lab=vss}
T {replica of an on switch of the quad, gate at vdd, body at vss} 420 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 220 0 0 {name=R3 w=1u l=76.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 190 0 0 {name=l17 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 720 250 0 0 {name=l18 sig_type=std_logic lab=vref}
T {shift 0.46 to 0.55 V: 0.2 V peak swing plus set overdrive, 20 kohm} 780 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 220 0 0 {name=M3 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1060 220 0 1 {name=l20 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 1100 250 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 220 0 0 {name=l22 sig_type=std_logic lab=vss}
T {replica current 25 uA: four units of M1, a ratio flat over temperature} 1140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 440 0 0 {name=M4 l=2u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 440 0 1 {name=l24 sig_type=std_logic lab=ibcm}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 440 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bias for the PMOS tail, 25 uA: four units of M1} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 440 0 0 {name=M5 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 410 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 470 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 440 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {PMOS diode, wide for a tail Vdsat near 0.2 V} 420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 440 0 0 {name=M6 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 410 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 440 0 1 {name=l32 sig_type=std_logic lab=pb}
C {lab_pin.sym} 740 470 0 0 {name=l33 sig_type=std_logic lab=s1}
C {lab_pin.sym} 740 440 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {tail of side 1, 25 uA, one per source so that no DC crosses the degeneration} 780 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 440 0 0 {name=R4 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 410 0 0 {name=l35 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1080 470 0 0 {name=l36 sig_type=std_logic lab=sm}
T {10 kohm, half of the degeneration between the sources, lowers loop gm for a 14 MHz crossover} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=R5 w=1u l=38.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 630 0 0 {name=l37 sig_type=std_logic lab=sm}
C {lab_pin.sym} 0 690 0 0 {name=l38 sig_type=std_logic lab=s2}
T {matched to R4} 60 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 660 0 0 {name=M7 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 0 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 340 660 0 1 {name=l40 sig_type=std_logic lab=sense}
C {lab_pin.sym} 380 690 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 660 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {error pair, PMOS for input levels up to vdd - 1.4 V, short and wide for a low Vsg under the tails} 420 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 660 0 0 {name=M8 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 630 0 0 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 700 660 0 1 {name=l44 sig_type=std_logic lab=vref}
C {lab_pin.sym} 740 690 0 0 {name=l45 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 740 660 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {error pair, matched to M7} 780 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 660 0 0 {name=M9 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 630 0 0 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1060 660 0 1 {name=l48 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1100 690 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 660 0 0 {name=l50 sig_type=std_logic lab=vss}
T {mirror diode, near the steered tails density, 8u/2u for the loop offset} 1140 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=M10 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l51 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -20 880 0 1 {name=l52 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 910 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l54 sig_type=std_logic lab=vss}
T {mirror output drives vctl} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 880 0 0 {name=C3 model=cap_cmim w=28u l=28u m=1 spiceprefix=X}
C {lab_pin.sym} 360 850 0 0 {name=l55 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 360 910 0 0 {name=l56 sig_type=std_logic lab=vss}
T {compensation 1.2 pF, crossover near 20 MHz at tt} 420 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 880 0 0 {name=M11 l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 850 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l60 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1100 910 0 0 {name=l61 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1100 880 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {tail of side 2, matched to M6} 1140 830 0 0 0.2 0.2 {}
