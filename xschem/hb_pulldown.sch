v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_pulldown.sch : pull-down of the trst_n pad
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {150 kohm: under 10 uA at 1.32 V, 135 kohm at bcs} 20 -45 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=pad}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
