v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_supplyok.sch : vddd presence detector in the vdd domain
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {detector} 0 -120 0 0 0.3 0.3 {}
T {load near 1 uA, the static current with vddd up} 40 -45 0 0 0.2 0.2 {}
T {trips near 0.8 V against the load} 40 55 0 0 0.2 0.2 {}
T {72 fF in inversion, so d follows a vdd ramp without a glitch} 320 5 0 0 0.2 0.2 {}
T {MOS gate in place of MIM, to keep Metal5 free for the assembly} 320 120 0 0 0.2 0.2 {}
T {output} 600 -120 0 0 0.3 0.3 {}
T {drives six shifters and the route} 640 -45 0 0 0.2 0.2 {}
T {holds vddd_ok low while vdd ramps} 640 55 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vddd}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=vss}
C {opin.sym} -600 -240 0 0 {name=p4 lab=vddd_ok}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=d}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=d}
C {lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -20 100 0 1 {name=l7 lab=vddd}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 50 0 0 {name=M5 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 50 0 1 {name=l21 lab=d}
C {lab_pin.sym} 320 50 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l12 lab=vddd_ok}
C {lab_pin.sym} 580 0 0 1 {name=l13 lab=d}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l15 lab=vddd_ok}
C {lab_pin.sym} 620 130 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 580 100 0 1 {name=l17 lab=d}
C {lab_pin.sym} 620 100 0 0 {name=l18 lab=vss}
