v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos carries the switch: 10u in two fingers is 1.06 kohm at ss_cold on 0.52 V} 40 -80 0 0 0.2 0.2 {}
T {small pmos only widens the range above 0.6 V} 240 -80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=a}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=on}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=onb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=10u
ng=2
m=1
as=3.4e-12
ad=1.9e-12
ps=21.36e-6
pd=10.76e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=onb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
