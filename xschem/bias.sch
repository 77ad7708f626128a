v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac input} -80 -400 0 0 0.25 0.25 {}
T {seven units take the dac current} -200 -280 0 0 0.2 0.2 {}
T {isolates the dac output, well inside
the damping limit of the diode loop} -200 -30 0 0 0.2 0.2 {}
T {vbn replica} 260 -400 0 0 0.25 0.25 {}
T {eight units, so the vbn line keeps up with a code step} 160 -370 0 0 0.2 0.2 {}
T {matches the folded branch vsd} 340 -130 0 0 0.2 0.2 {}
T {cascode replica, boosted like the slice} 180 120 0 0 0.2 0.2 {}
T {sink replica, drain held at vbnc} 180 330 0 0 0.2 0.2 {}
T {gain booster} 540 -400 0 0 0.25 0.25 {}
T {half the slice's booster pair, a quarter of its tail and mirror} 500 200 0 0 0.2 0.2 {}
T {vbpc} 1000 -400 0 0 0.25 0.25 {}
T {one unit} 940 -250 0 0 0.2 0.2 {}
T {long diode, 0.2 V over the cascode vsg} 1000 -300 0 0 0.2 0.2 {}
T {self-cascode, 0.17 V across the bottom at one unit, and its copy} 860 360 0 0 0.2 0.2 {}
T {start-up} 1300 -400 0 0 0.25 0.25 {}
T {sense, eighth of a unit} 1360 -250 0 0 0.2 0.2 {}
T {quarter sink unit, pulls st low once vbn is up} 1340 290 0 0 0.2 0.2 {}
T {lets vbpc stop at vbn} 1480 -60 0 0 0.2 0.2 {}
T {follower, charges the vbn line} 1640 110 0 0 0.2 0.2 {}
T {vbnc divider} 1760 -400 0 0 0.25 0.25 {}
T {about 0.15 vdd keeps both nmos
of the sink stack saturated} 1830 -120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 460 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=idac}
C {devices/opin.sym} -200 -180 0 1 {name=p4 lab=vbp}
C {devices/opin.sym} 1200 0 0 0 {name=p5 lab=vbpc}
C {devices/opin.sym} 140 0 0 1 {name=p6 lab=vbn}
C {devices/opin.sym} 1880 -170 0 0 {name=p7 lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M0 l=0.5u w=196u ng=28 m=1 as=39.34p ad=37.24p ps=221.2u pd=206.6u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} -60 -120 2 0 {name=R0 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MPN l=0.5u w=224u ng=32 m=1 as=44.66p ad=42.56p ps=250.8u pd=236.2u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPNC l=0.5u w=106.7u ng=8 m=1 as=24.27p ad=20.27p ps=137u pd=109.7u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 1 {name=MBC l=0.5u w=64u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -240 0 0 {name=MYT l=0.5u w=7u ng=1 m=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -60 0 0 {name=MYA l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -60 0 1 {name=MYB l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MYD l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 120 0 1 {name=MYO l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 1800 -230 0 0 {name=RDT w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -110 0 0 {name=RDB w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 280 0 0 {name=MB l=2u w=128u ng=16 m=1 as=26.72p ad=24.32p ps=150.7u pd=134.1u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -240 0 0 {name=MPS l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 140 0 0 {name=MST l=0.5u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MSB l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 140 0 0 {name=MQT l=0.5u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=MQB l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=MPD l=1.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=MUP l=0.5u w=3.5u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MUN l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -40 0 0 {name=MUS l=2u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MUV l=1u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_wire.sym} 320 -150 0 0 {name=l1 lab=xpn}
C {devices/lab_wire.sym} 390 180 0 0 {name=l2 lab=zn}
C {devices/lab_wire.sym} 400 80 0 0 {name=l3 lab=gyc}
C {devices/lab_wire.sym} 570 -150 0 0 {name=l4 lab=ys}
C {devices/lab_wire.sym} 630 60 0 0 {name=l5 lab=ym}
C {devices/lab_wire.sym} 980 60 0 0 {name=l6 lab=vgc}
C {devices/lab_wire.sym} 920 220 0 0 {name=l7 lab=vx}
C {devices/lab_wire.sym} 1120 220 0 0 {name=l8 lab=zq}
C {devices/lab_wire.sym} 1370 -40 0 0 {name=l9 lab=st}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l11 lab=vbpc}
C {devices/lab_pin.sym} 320 80 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 660 -60 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l15 lab=vbnc}
C {devices/lab_pin.sym} 660 120 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 540 120 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 920 140 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1120 140 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 1460 -40 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1460 -100 0 1 {name=l26 lab=vbpc}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1540 240 0 0 {name=l28 lab=vbn}
N -200 -320 20 -320 {lab=vdd}
N 20 -320 40 -320 {lab=vdd}
N 40 -320 320 -320 {lab=vdd}
N 320 -320 340 -320 {lab=vdd}
N 340 -320 600 -320 {lab=vdd}
N 600 -320 620 -320 {lab=vdd}
N 620 -320 920 -320 {lab=vdd}
N 920 -320 940 -320 {lab=vdd}
N 940 -320 1120 -320 {lab=vdd}
N 1120 -320 1140 -320 {lab=vdd}
N 1140 -320 1320 -320 {lab=vdd}
N 1320 -320 1340 -320 {lab=vdd}
N 1340 -320 1620 -320 {lab=vdd}
N 1620 -320 1800 -320 {lab=vdd}
N 20 -270 20 -320 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -320 {lab=vdd}
N 320 -270 320 -320 {lab=vdd}
N 320 -240 340 -240 {lab=vdd}
N 340 -240 340 -320 {lab=vdd}
N 600 -270 600 -320 {lab=vdd}
N 600 -240 620 -240 {lab=vdd}
N 620 -240 620 -320 {lab=vdd}
N 920 -270 920 -320 {lab=vdd}
N 920 -240 940 -240 {lab=vdd}
N 940 -240 940 -320 {lab=vdd}
N 1120 -270 1120 -320 {lab=vdd}
N 1120 -240 1140 -240 {lab=vdd}
N 1140 -240 1140 -320 {lab=vdd}
N 1320 -270 1320 -320 {lab=vdd}
N 1320 -240 1340 -240 {lab=vdd}
N 1340 -240 1340 -320 {lab=vdd}
N 1620 90 1620 -320 {lab=vdd}
N 1800 -260 1800 -320 {lab=vdd}
N -200 -180 -60 -180 {lab=vbp}
N -60 -180 -20 -180 {lab=vbp}
N -20 -180 280 -180 {lab=vbp}
N 280 -180 560 -180 {lab=vbp}
N 560 -180 880 -180 {lab=vbp}
N 880 -180 1280 -180 {lab=vbp}
N -20 -240 -20 -180 {lab=vbp}
N 280 -240 280 -180 {lab=vbp}
N 560 -240 560 -180 {lab=vbp}
N 880 -240 880 -180 {lab=vbp}
N 1280 -240 1280 -180 {lab=vbp}
N -60 -150 -60 -180 {lab=vbp}
N -200 -60 -60 -60 {lab=idac}
N -60 -60 20 -60 {lab=idac}
N -60 -90 -60 -60 {lab=idac}
N 20 -210 20 -60 {lab=idac}
N 320 -210 320 -130 {lab=xpn}
N 240 -100 280 -100 {lab=vbpc}
N 320 -70 320 0 {lab=vbn}
N 320 0 320 50 {lab=vbn}
N 220 0 320 0 {lab=vbn}
N 140 0 220 0 {lab=vbn}
N 220 0 220 280 {lab=vbn}
N 220 280 280 280 {lab=vbn}
N 360 80 540 80 {lab=gyc}
N 540 -30 540 80 {lab=gyc}
N 540 80 540 90 {lab=gyc}
N 320 110 320 180 {lab=zn}
N 320 180 320 250 {lab=zn}
N 320 180 460 180 {lab=zn}
N 460 180 460 -60 {lab=zn}
N 460 -60 500 -60 {lab=zn}
N 600 -210 600 -150 {lab=ys}
N 540 -150 600 -150 {lab=ys}
N 600 -150 660 -150 {lab=ys}
N 540 -150 540 -90 {lab=ys}
N 660 -150 660 -90 {lab=ys}
N 700 -60 740 -60 {lab=vbnc}
N 660 -30 660 60 {lab=ym}
N 660 60 660 90 {lab=ym}
N 580 120 600 120 {lab=ym}
N 600 120 620 120 {lab=ym}
N 600 120 600 60 {lab=ym}
N 600 60 660 60 {lab=ym}
N 920 -210 920 60 {lab=vgc}
N 920 60 920 110 {lab=vgc}
N 860 60 920 60 {lab=vgc}
N 860 60 860 140 {lab=vgc}
N 860 140 880 140 {lab=vgc}
N 860 140 860 300 {lab=vgc}
N 860 300 880 300 {lab=vgc}
N 920 60 1040 60 {lab=vgc}
N 1040 60 1040 140 {lab=vgc}
N 1040 140 1080 140 {lab=vgc}
N 1040 140 1040 300 {lab=vgc}
N 1040 300 1080 300 {lab=vgc}
N 920 170 920 270 {lab=vx}
N 1120 170 1120 270 {lab=zq}
N 1120 -210 1120 0 {lab=vbpc}
N 1120 0 1120 110 {lab=vbpc}
N 1080 -240 1080 -210 {lab=vbpc}
N 1080 -210 1120 -210 {lab=vbpc}
N 1120 0 1200 0 {lab=vbpc}
N 1320 -210 1320 -40 {lab=st}
N 1320 -40 1320 120 {lab=st}
N 1320 120 1320 270 {lab=st}
N 1320 -40 1420 -40 {lab=st}
N 1320 120 1580 120 {lab=st}
N 1460 -70 1460 -100 {lab=vbpc}
N 1460 -10 1460 200 {lab=vbn}
N 1620 150 1620 200 {lab=vbn}
N 1460 200 1540 200 {lab=vbn}
N 1540 200 1620 200 {lab=vbn}
N 1540 200 1540 240 {lab=vbn}
N 1240 300 1280 300 {lab=vbn}
N 1800 -200 1800 -170 {lab=vbnc}
N 1800 -170 1800 -140 {lab=vbnc}
N 1800 -170 1880 -170 {lab=vbnc}
N -200 460 320 460 {lab=vss}
N 320 460 540 460 {lab=vss}
N 540 460 660 460 {lab=vss}
N 660 460 920 460 {lab=vss}
N 920 460 1120 460 {lab=vss}
N 1120 460 1320 460 {lab=vss}
N 1320 460 1800 460 {lab=vss}
N 320 310 320 460 {lab=vss}
N 540 150 540 460 {lab=vss}
N 660 150 660 460 {lab=vss}
N 920 330 920 460 {lab=vss}
N 1120 330 1120 460 {lab=vss}
N 1320 330 1320 460 {lab=vss}
N 1800 -80 1800 460 {lab=vss}
