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
N -200 -200 20 -200 {lab=plate}
N 20 -200 20 -30 {lab=plate}
N -200 -140 -120 -140 {lab=on}
N -120 -140 -120 0 {lab=on}
N -120 0 -20 0 {lab=on}
N -200 -170 -60 -170 {lab=level}
N -60 -170 -60 80 {lab=level}
N -60 80 20 80 {lab=level}
N 20 30 20 80 {lab=level}
N -200 -110 -160 -110 {lab=vss}
N -160 -110 -160 120 {lab=vss}
N -160 120 80 120 {lab=vss}
N 80 0 80 120 {lab=vss}
N 20 0 80 0 {lab=vss}
