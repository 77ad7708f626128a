v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail a, four units} 0 -380 0 0 0.25 0.25 {}
T {tail b, one unit} 780 -380 0 0 0.25 0.25 {}
T {pair a, as in gm_slice} 220 -100 0 0 0.2 0.2 {}
T {pair b, cross-coupled} 720 -100 0 0 0.2 0.2 {}
T {diodes in place of the folding nodes, no cmfb} 220 490 0 0 0.25 0.25 {}
T {8 um fingers like the sinks, wide so that the drains sit near vbnc (0.19 V at tt, 0.26 V at ss_cold)} 800 370 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -100 140 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -100 -180 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MTA1
l=0.5u
w=28u
ng=4
m=1
as=7.42e-12
ad=5.32e-12
ps=44.12e-6
pd=29.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=MTA2
l=0.5u
w=28u
ng=4
m=1
as=7.42e-12
ad=5.32e-12
ps=44.12e-6
pd=29.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MTA3
l=0.5u
w=28u
ng=4
m=1
as=7.42e-12
ad=5.32e-12
ps=44.12e-6
pd=29.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=MTA4
l=0.5u
w=28u
ng=4
m=1
as=7.42e-12
ad=5.32e-12
ps=44.12e-6
pd=29.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MTB
l=0.5u
w=28u
ng=4
m=1
as=7.42e-12
ad=5.32e-12
ps=44.12e-6
pd=29.52e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M1A
l=0.5u
w=2.98u
ng=1
m=1
as=1.013e-12
ad=1.013e-12
ps=6.64e-6
pd=6.64e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2A
l=0.5u
w=2.98u
ng=1
m=1
as=1.013e-12
ad=1.013e-12
ps=6.64e-6
pd=6.64e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M1B
l=0.5u
w=1.98u
ng=1
m=1
as=0.6732e-12
ad=0.6732e-12
ps=4.64e-6
pd=4.64e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M2B
l=0.5u
w=1.98u
ng=1
m=1
as=0.6732e-12
ad=0.6732e-12
ps=4.64e-6
pd=4.64e-6
model=sg13_lv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 380 0 0 {name=MDN
l=0.5u
w=168u
ng=21
m=1
as=33.12e-12
ad=33.12e-12
ps=184.3e-6
pd=184.3e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 380 0 0 {name=MDP
l=0.5u
w=168u
ng=21
m=1
as=33.12e-12
ad=33.12e-12
ps=184.3e-6
pd=184.3e-6
model=sg13_lv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {devices/lab_wire.sym} 100 -140 0 0 {name=l1 lab=sa}
C {devices/lab_wire.sym} 780 -140 0 0 {name=l2 lab=sb}
C {devices/lab_wire.sym} 600 220 0 0 {name=l3 lab=fn}
C {devices/lab_wire.sym} 600 260 0 0 {name=l4 lab=fp}
N -100 -320 20 -320 {lab=vdd}
N 20 -320 40 -320 {lab=vdd}
N 40 -320 180 -320 {lab=vdd}
N 180 -320 200 -320 {lab=vdd}
N 200 -320 340 -320 {lab=vdd}
N 340 -320 360 -320 {lab=vdd}
N 360 -320 500 -320 {lab=vdd}
N 500 -320 520 -320 {lab=vdd}
N 520 -320 820 -320 {lab=vdd}
N 820 -320 840 -320 {lab=vdd}
N 20 -270 20 -320 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -320 {lab=vdd}
N 180 -270 180 -320 {lab=vdd}
N 180 -240 200 -240 {lab=vdd}
N 200 -240 200 -320 {lab=vdd}
N 340 -270 340 -320 {lab=vdd}
N 340 -240 360 -240 {lab=vdd}
N 360 -240 360 -320 {lab=vdd}
N 500 -270 500 -320 {lab=vdd}
N 500 -240 520 -240 {lab=vdd}
N 520 -240 520 -320 {lab=vdd}
N 820 -270 820 -320 {lab=vdd}
N 820 -240 840 -240 {lab=vdd}
N 840 -240 840 -320 {lab=vdd}
N -100 -180 -20 -180 {lab=vbp}
N -20 -180 140 -180 {lab=vbp}
N 140 -180 300 -180 {lab=vbp}
N 300 -180 460 -180 {lab=vbp}
N 460 -180 780 -180 {lab=vbp}
N -20 -240 -20 -180 {lab=vbp}
N 140 -240 140 -180 {lab=vbp}
N 300 -240 300 -180 {lab=vbp}
N 460 -240 460 -180 {lab=vbp}
N 780 -240 780 -180 {lab=vbp}
N 20 -210 20 -140 {lab=sa}
N 180 -210 180 -140 {lab=sa}
N 340 -210 340 -140 {lab=sa}
N 500 -210 500 -140 {lab=sa}
N 20 -140 180 -140 {lab=sa}
N 180 -140 240 -140 {lab=sa}
N 240 -140 340 -140 {lab=sa}
N 340 -140 440 -140 {lab=sa}
N 440 -140 500 -140 {lab=sa}
N 240 -30 240 -60 {lab=sa}
N 240 -60 240 -140 {lab=sa}
N 240 0 270 0 {lab=sa}
N 270 0 270 -60 {lab=sa}
N 270 -60 240 -60 {lab=sa}
N 440 -30 440 -60 {lab=sa}
N 440 -60 440 -140 {lab=sa}
N 440 0 470 0 {lab=sa}
N 470 0 470 -60 {lab=sa}
N 470 -60 440 -60 {lab=sa}
N 820 -210 820 -140 {lab=sb}
N 740 -140 820 -140 {lab=sb}
N 820 -140 940 -140 {lab=sb}
N 740 -30 740 -60 {lab=sb}
N 740 -60 740 -140 {lab=sb}
N 740 0 770 0 {lab=sb}
N 770 0 770 -60 {lab=sb}
N 770 -60 740 -60 {lab=sb}
N 940 -30 940 -60 {lab=sb}
N 940 -60 940 -140 {lab=sb}
N 940 0 970 0 {lab=sb}
N 970 0 970 -60 {lab=sb}
N 970 -60 940 -60 {lab=sb}
N -100 100 200 100 {lab=inp}
N 200 100 700 100 {lab=inp}
N 200 0 200 100 {lab=inp}
N 700 0 700 100 {lab=inp}
N -100 140 400 140 {lab=inn}
N 400 140 900 140 {lab=inn}
N 400 0 400 140 {lab=inn}
N 900 0 900 140 {lab=inn}
N 240 30 240 220 {lab=fn}
N 940 30 940 220 {lab=fn}
N 240 220 940 220 {lab=fn}
N 240 220 240 320 {lab=fn}
N 240 320 240 350 {lab=fn}
N 200 380 200 320 {lab=fn}
N 200 320 240 320 {lab=fn}
N 440 30 440 260 {lab=fp}
N 740 30 740 260 {lab=fp}
N 440 260 740 260 {lab=fp}
N 740 260 740 320 {lab=fp}
N 740 320 740 350 {lab=fp}
N 700 380 700 320 {lab=fp}
N 700 320 740 320 {lab=fp}
N -100 460 240 460 {lab=vss}
N 240 460 270 460 {lab=vss}
N 270 460 740 460 {lab=vss}
N 740 460 770 460 {lab=vss}
N 240 410 240 460 {lab=vss}
N 240 380 270 380 {lab=vss}
N 270 380 270 460 {lab=vss}
N 740 410 740 460 {lab=vss}
N 740 380 770 380 {lab=vss}
N 770 380 770 460 {lab=vss}
