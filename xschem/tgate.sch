v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos carries the switch: 4u in two fingers is about 2.7 kohm at ss_cold on 0.52 V} -80 -140 0 0 0.2 0.2 {}
T {small enough that the replica's caps see little junction, enough to precharge them in 90 ns} -80 -120 0 0 0.2 0.2 {}
T {small pmos only widens the range above 0.6 V} 180 110 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 140 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 170 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -100 -60 0 1 {name=p3 lab=a}
C {devices/iopin.sym} -100 60 0 1 {name=p4 lab=b}
C {devices/ipin.sym} -100 0 0 0 {name=p5 lab=on}
C {devices/ipin.sym} 120 0 0 0 {name=p6 lab=onb}
N -100 -60 220 -60 {lab=a}
N 20 -60 20 -30 {lab=a}
N 220 -60 220 -30 {lab=a}
N -100 60 220 60 {lab=b}
N 20 60 20 30 {lab=b}
N 220 60 220 30 {lab=b}
N -100 0 -20 0 {lab=on}
N 120 0 180 0 {lab=onb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=4u
ng=2
m=1
as=1.36e-12
ad=0.76e-12
ps=9.36e-6
pd=4.76e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=0.13u
w=1u
ng=1
m=1
as=0.34e-12
ad=0.34e-12
ps=2.68e-6
pd=2.68e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vdd}
