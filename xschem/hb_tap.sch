v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_tap.sch : small differential test-bus transmission gate
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {p side} 0 -300 0 0 0.3 0.3 {}
T {passes 1.4 V; off capacitance 2.5 fF with M2} 40 -245 0 0 0.2 0.2 {}
T {passes 2.6 V, under 3 kohm: 100 pF settles in 2 us} 440 -245 0 0 0.2 0.2 {}
T {n side} 0 0 0 0 0.3 0.3 {}
T {matches M1} 40 55 0 0 0.2 0.2 {}
T {matches M2} 440 55 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=ap}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=an}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=bp}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=bn}
C {ipin.sym} -600 -120 0 0 {name=p7 lab=en}
C {ipin.sym} -600 -80 0 0 {name=p8 lab=enb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=bp}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=ap}
C {lab_pin.sym} -20 -200 0 1 {name=l3 lab=en}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M2 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 420 -170 0 0 {name=l6 lab=bp}
C {lab_pin.sym} 380 -200 0 1 {name=l7 lab=enb}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=bn}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=an}
C {lab_pin.sym} -20 100 0 1 {name=l11 lab=en}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M4 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=an}
C {lab_pin.sym} 420 130 0 0 {name=l14 lab=bn}
C {lab_pin.sym} 380 100 0 1 {name=l15 lab=enb}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=vdd}
