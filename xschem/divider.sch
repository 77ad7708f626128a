v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference ladder, 10 kohm, 40 uA from 0.4 V} -40 -330 0 0 0.3 0.3 {}
T {k = (R3 + R4 + R5) / 10k = 0.2175, 2.5% above 0.2122 (design notes, k terms)} -40 -300 0 0 0.2 0.2 {}
T {2.5 kohm} 30 -210 0 0 0.2 0.2 {}
T {1.41 kohm} 30 -110 0 0 0.2 0.2 {}
T {1.09 kohm} 30 -10 0 0 0.2 0.2 {}
T {0.5 kohm} 30 90 0 0 0.2 0.2 {}
T {0.59 kohm} 30 190 0 0 0.2 0.2 {}
T {3.91 kohm} 30 290 0 0 0.2 0.2 {}
T {3 pF on every tap holds it against the replica's gate charge} 140 -300 0 0 0.2 0.2 {}
T {precharge ladder, apart from the reference taps because each precharge returns about 0.4 pC} 640 -330 0 0 0.3 0.3 {}
T {prep is the midpoint of two 5 kohm, pren a 2.5 kohm copy of its source resistance with no dc current} 640 -300 0 0 0.2 0.2 {}
N -100 -260 880 -260 {lab=vrefp}
N 0 -260 0 -230 {lab=vrefp}
N 0 -170 0 -130 {lab=vcmr}
N 0 -70 0 -30 {lab=vtp}
N 0 30 0 70 {lab=vcm}
N 0 130 0 170 {lab=vrst}
N 0 230 0 270 {lab=vtn}
N 0 330 0 360 {lab=vrefn}
N -100 360 880 360 {lab=vrefn}
N 0 -150 400 -150 {lab=vcmr}
N 0 -50 400 -50 {lab=vtp}
N 0 50 400 50 {lab=vcm}
N 0 150 400 150 {lab=vrst}
N 0 250 400 250 {lab=vtn}
N 200 -150 200 -130 {lab=vcmr}
N 260 -50 260 -30 {lab=vtp}
N 200 50 200 70 {lab=vcm}
N 260 150 260 170 {lab=vrst}
N 200 250 200 270 {lab=vtn}
N 700 -260 700 -130 {lab=vrefp}
N 700 -70 700 -30 {lab=prep}
N 700 30 700 360 {lab=vrefn}
N 700 -50 1000 -50 {lab=prep}
N 880 -260 880 -230 {lab=vrefp}
N 880 -170 880 -150 {lab=pren}
N 880 -150 1000 -150 {lab=pren}
N 800 -50 800 -30 {lab=prep}
N 960 -150 960 -130 {lab=pren}
C {devices/iopin.sym} -100 -260 0 1 {name=p1 lab=vrefp}
C {devices/iopin.sym} -100 360 0 1 {name=p2 lab=vrefn}
C {devices/iopin.sym} -100 420 0 1 {name=p3 lab=vss}
C {devices/opin.sym} 400 50 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} 400 -150 0 0 {name=p5 lab=vcmr}
C {devices/opin.sym} 400 -50 0 0 {name=p6 lab=vtp}
C {devices/opin.sym} 400 250 0 0 {name=p7 lab=vtn}
C {devices/opin.sym} 400 150 0 0 {name=p8 lab=vrst}
C {devices/opin.sym} 1000 -50 0 0 {name=p9 lab=prep}
C {devices/opin.sym} 1000 -150 0 0 {name=p10 lab=pren}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=8e-6 l=76.71e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=8e-6 l=43.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=8e-6 l=33.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R4 w=8e-6 l=15.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R5 w=8e-6 l=17.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R6 w=8e-6 l=120.21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l1 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 30 0 0 {name=l2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 130 0 0 {name=l3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C4 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C5 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 330 0 0 {name=l5 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=R7 w=8e-6 l=153.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R8 w=8e-6 l=153.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=R9 w=8e-6 l=76.71e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C6 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 -100 0 0 {name=C7 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -70 0 0 {name=l7 lab=vss}
