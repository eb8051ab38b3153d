v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_levelshift.sch : 1.2 V to 3.3 V level shifter, forced without vddd
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {input inverter on vddd} 0 -420 0 0 0.3 0.3 {}
T {drives two small gates} 40 -395 0 0 0.2 0.2 {}
T {half of M1 for a mid-rail trip} 40 -295 0 0 0.2 0.2 {}
T {enable inverter} 300 -420 0 0 0.3 0.3 {}
T {drives the force device alone} 340 -395 0 0 0.2 0.2 {}
T {minimum, its input is static} 340 -295 0 0 0.2 0.2 {}
T {latch} 0 -120 0 0 0.3 0.3 {}
T {limiter: pull-down wins by 5x at sf, 3.6 V, -40 C} 40 -45 0 0 0.2 0.2 {}
T {cross-coupled, set by the limiter} 40 55 0 0 0.2 0.2 {}
T {pull-down at 1.08 V gate drive} 40 155 0 0 0.2 0.2 {}
T {gates the input off without vddd} 40 255 0 0 0.2 0.2 {}
T {matches M5} 440 -45 0 0 0.2 0.2 {}
T {matches M6} 440 55 0 0 0.2 0.2 {}
T {matches M7} 440 155 0 0 0.2 0.2 {}
T {matches M8} 440 255 0 0 0.2 0.2 {}
T {forced state} 800 -120 0 0 0.3 0.3 {}
T {rest node xb (out low), or x (out high) when the Tcl variable
levelshift_on is set, which gives hb_levelshift_on} 800 -95 0 0 0.2 0.2 {}
T {pulls the rest node low; full gate drive beats the limiter} 840 -45 0 0 0.2 0.2 {}
T {power-up skew, 13 fF at 0 V} 820 105 0 0 0.2 0.2 {}
T {MOS gates in place of MIM, to keep Metal5 free for the assembly} 820 220 0 0 0.2 0.2 {}
T {power-up skew, 16 fF at 0 V} 1020 105 0 0 0.2 0.2 {}
T {output buffers} 0 420 0 0 0.3 0.3 {}
T {first stage, small load on the latch} 40 455 0 0 0.2 0.2 {}
T {half of M14 for balanced edges} 40 555 0 0 0.2 0.2 {}
T {about 3 ns into 1 pF of switch gates} 340 455 0 0 0.2 0.2 {}
T {half of M16 for balanced edges} 340 555 0 0 0.2 0.2 {}
T {matches M14} 640 455 0 0 0.2 0.2 {}
T {matches M15} 640 555 0 0 0.2 0.2 {}
T {matches M16} 940 455 0 0 0.2 0.2 {}
T {matches M17} 940 555 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vddd}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=in}
C {opin.sym} -600 -200 0 0 {name=p5 lab=out}
C {opin.sym} -600 -160 0 0 {name=p6 lab=outb}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=vddd_ok}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l1 lab=vddd}
C {lab_pin.sym} 20 -320 0 0 {name=l2 lab=inb}
C {lab_pin.sym} -20 -350 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 -350 0 0 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 20 -220 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 -250 0 1 {name=l7 lab=in}
C {lab_pin.sym} 20 -250 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -350 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -320 0 0 {name=l10 lab=okb}
C {lab_pin.sym} 280 -350 0 1 {name=l11 lab=vddd_ok}
C {lab_pin.sym} 320 -350 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=M4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l13 lab=okb}
C {lab_pin.sym} 320 -220 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 -250 0 1 {name=l15 lab=vddd_ok}
C {lab_pin.sym} 320 -250 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M5 l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=pl}
C {lab_pin.sym} -20 0 0 1 {name=l19 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l21 lab=pl}
C {lab_pin.sym} 20 130 0 0 {name=l22 lab=x}
C {lab_pin.sym} -20 100 0 1 {name=l23 lab=xb}
C {lab_pin.sym} 20 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=sx}
C {lab_pin.sym} -20 200 0 1 {name=l27 lab=in}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=sx}
C {lab_pin.sym} 20 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} -20 300 0 1 {name=l31 lab=vddd_ok}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M9 l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l34 lab=plb}
C {lab_pin.sym} 380 0 0 1 {name=l35 lab=inb}
C {lab_pin.sym} 420 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l37 lab=plb}
C {lab_pin.sym} 420 130 0 0 {name=l38 lab=xb}
C {lab_pin.sym} 380 100 0 1 {name=l39 lab=x}
C {lab_pin.sym} 420 100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=xb}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=sxb}
C {lab_pin.sym} 380 200 0 1 {name=l43 lab=inb}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l45 lab=sxb}
C {lab_pin.sym} 420 330 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 380 300 0 1 {name=l47 lab=vddd_ok}
C {lab_pin.sym} 420 300 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l49 lab="tcleval([if \{[info exists levelshift_on] && $levelshift_on\} \{list x\} \{list xb\}])"}
C {lab_pin.sym} 820 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 780 0 0 1 {name=l51 lab=okb}
C {lab_pin.sym} 820 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=M22 l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 180 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 780 150 0 1 {name=l95 lab="tcleval([if \{[info exists levelshift_on] && $levelshift_on\} \{list x\} \{list xb\}])"}
C {lab_pin.sym} 820 150 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 150 0 0 {name=M23 l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 180 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 980 150 0 1 {name=l97 lab="tcleval([if \{[info exists levelshift_on] && $levelshift_on\} \{list xb\} \{list x\}])"}
C {lab_pin.sym} 1020 150 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 530 0 0 {name=l58 lab=y}
C {lab_pin.sym} -20 500 0 1 {name=l59 lab=xb}
C {lab_pin.sym} 20 500 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=y}
C {lab_pin.sym} 20 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -20 600 0 1 {name=l63 lab=xb}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 500 0 0 {name=M16 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 320 530 0 0 {name=l66 lab=out}
C {lab_pin.sym} 280 500 0 1 {name=l67 lab=y}
C {lab_pin.sym} 320 500 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M17 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=out}
C {lab_pin.sym} 320 630 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l71 lab=y}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 500 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 620 530 0 0 {name=l74 lab=yb}
C {lab_pin.sym} 580 500 0 1 {name=l75 lab=x}
C {lab_pin.sym} 620 500 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l77 lab=yb}
C {lab_pin.sym} 620 630 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 580 600 0 1 {name=l79 lab=x}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=M20 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 920 530 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 880 500 0 1 {name=l83 lab=yb}
C {lab_pin.sym} 920 500 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M21 l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=outb}
C {lab_pin.sym} 920 630 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 880 600 0 1 {name=l87 lab=yb}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=vss}
