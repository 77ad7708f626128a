v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {small on purpose, because a tgate injects about 10 fC into the floating plate
and the kick reaches the reference capacitors through unequal bottom-plate switches} -160 -120 0 0 0.15 0.15 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=plate}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=level}
C {devices/ipin.sym} -200 -140 0 0 {name=p3 lab=on}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=plate}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=on}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=level}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
