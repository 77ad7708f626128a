v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder of 10 kohm, 40 uA from 0.4 V} 100 -260 0 0 0.2 0.2 {}
T {k = (r3 + r4) / (r1 + r2 + r3 + r4 + r5) = 2.5k / 10k = 0.2495, trimmed at tt from 0.2122} 100 -235 0 0 0.2 0.2 {}
T {trim k by the lengths of r3 and r4, then take the change out of r2 and r5} 100 -210 0 0 0.2 0.2 {}
T {so that vcmr stays at 0.42 V and vcm at the 0.32 V midpoint} 100 -185 0 0 0.2 0.2 {}
T {8 um wide segments keep the vcm tap near 2.5 kohm, so it recovers from each precharge within 30 ns} 100 -160 0 0 0.2 0.2 {}
T {2.5 kohm} 30 0 0 0 0.2 0.2 {}
T {1.25 kohm} 30 100 0 0 0.2 0.2 {}
T {1.25 kohm} 30 200 0 0 0.2 0.2 {}
T {1.25 kohm} 30 300 0 0 0.2 0.2 {}
T {3.76 kohm} 30 400 0 0 0.2 0.2 {}
T {3 pF holds each tap against the replica's gate charge} 300 -20 0 0 0.2 0.2 {}
T {15 kohm and 1.5 pF copy the replica node for the reference pair} 700 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vrefp}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -300 -110 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=vcmr}
C {devices/opin.sym} -300 -50 0 0 {name=p6 lab=vtp}
C {devices/opin.sym} -300 -20 0 0 {name=p7 lab=vtn}
C {devices/opin.sym} -300 10 0 0 {name=p8 lab=crefp}
C {devices/opin.sym} -300 40 0 0 {name=p9 lab=crefn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=8e-6
l=77.12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vrefp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vcmr}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2
w=8e-6
l=38.39e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 lab=vcmr}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 lab=vtp}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3
w=8e-6
l=38.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=vtp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4
w=8e-6
l=38.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 270 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 0 330 0 0 {name=l8 lab=vtn}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R5
w=8e-6
l=115.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=vtn}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=vrefn}
C {sg13g2_pr/cap_cmim.sym} 300 50 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 20 0 0 {name=l11 lab=vcmr}
C {devices/lab_pin.sym} 300 80 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 50 0 0 {name=C2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 20 0 0 {name=l13 lab=vtp}
C {devices/lab_pin.sym} 400 80 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 50 0 0 {name=C3 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 20 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 500 80 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 50 0 0 {name=C4 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 20 0 0 {name=l17 lab=vtn}
C {devices/lab_pin.sym} 600 80 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 700 50 0 0 {name=R6
w=1e-6
l=57.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 700 20 0 0 {name=l19 lab=vrefp}
C {devices/lab_pin.sym} 700 80 0 0 {name=l20 lab=crefp}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=C5 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 120 0 0 {name=l21 lab=crefp}
C {devices/lab_pin.sym} 700 180 0 0 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 800 50 0 0 {name=R7
w=1e-6
l=57.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 800 20 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 800 80 0 0 {name=l24 lab=crefn}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C6 model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 0 {name=l25 lab=crefn}
C {devices/lab_pin.sym} 800 180 0 0 {name=l26 lab=vss}
