v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
hb_inhold.sch : weak common-mode hold of the stage 1 inputs
------------------------------------------------------------} -600 -560 0 0 0.4 0.4 {}
T {mid-rail reference} 0 -120 0 0 0.3 0.3 {}
T {about 155 kohm of rppd, 11 uA through the pair at 3.3 V} 40 -45 0 0 0.2 0.2 {}
T {matches R1, mid sits at vdd/2 like the source} 40 55 0 0 0.2 0.2 {}
T {hold} 400 -120 0 0 0.3 0.3 {}
T {unit value: 0.008 dB of gain and 66 pV/rtHz behind 140 ohm} 440 -45 0 0 0.2 0.2 {}
T {matches R3} 440 55 0 0 0.2 0.2 {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -280 0 0 {name=p3 lab=ap}
C {iopin.sym} -600 -240 0 0 {name=p4 lab=an}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=0.5u l=295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=mid}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=0.5u l=295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=ap}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=R4 w=0.5u l=295u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=an}
