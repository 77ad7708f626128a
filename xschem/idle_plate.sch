v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {holder is off with its gate on the level, 34 Mohm (ff, 85 C) to 0.75 Tohm (ss, 0 C)} -60 -140 0 0 0.15 0.15 {}
T {two dummies at the plate's level stand for the comparator's biased input:
two 16u devices without current match its 24u device within 1% at 15 MHz over the corners} 160 -120 0 0 0.15 0.15 {}
N 20 30 20 60 {lab=level}
N -20 0 -20 60 {lab=level}
N -20 60 20 60 {lab=level}
N 20 60 240 60 {lab=level}
N 20 -30 20 -60 {lab=plate}
N 20 -60 160 -60 {lab=plate}
N 160 -60 160 0 {lab=plate}
N 160 0 180 0 {lab=plate}
N 220 -30 240 -30 {lab=level}
N 240 -30 240 0 {lab=level}
N 240 0 220 0 {lab=level}
N 240 0 240 30 {lab=level}
N 240 30 220 30 {lab=level}
N 240 30 240 60 {lab=level}
N 160 -60 360 -60 {lab=plate}
N 360 -60 360 0 {lab=plate}
N 360 0 380 0 {lab=plate}
N 420 -30 440 -30 {lab=level}
N 440 -30 440 0 {lab=level}
N 440 0 420 0 {lab=level}
N 440 0 440 30 {lab=level}
N 440 30 420 30 {lab=level}
N 440 30 440 60 {lab=level}
N 240 60 440 60 {lab=level}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=plate}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=level}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MH l=0.5u w=0.15u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 60 0 0 {name=l2 lab=level}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l3 lab=plate}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MD1 l=0.5u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MD2 l=0.5u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
