v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every mirror finger is one unit, 2u/1u at 0.625 uA, so the segments match by construction} 0 -200 0 0 0.2 0.2 {}
T {reference diode of 16 units makes the unit iref/16} 0 -175 0 0 0.2 0.2 {}
T {switches sit above the mirrors and scale 0.6u a unit, so every unit sees the same drop} 0 -150 0 0 0.2 0.2 {}
T {the reference and the base carry switches held on by vdd to copy that drop} 0 -125 0 0 0.2 0.2 {}
T {16 units} 0 160 0 0 0.2 0.2 {}
T {base, 24 units} 200 160 0 0 0.2 0.2 {}
T {t0 to t6, 8 units each} 400 160 0 0 0.2 0.2 {}
T {b2, 4 units} 1800 160 0 0 0.2 0.2 {}
T {b1, 2 units} 2000 160 0 0 0.2 0.2 {}
T {b0, 1 unit} 2200 160 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -300 -110 0 0 {name=p4 lab=idac}
C {devices/ipin.sym} -300 -80 0 0 {name=p5 lab=t0}
C {devices/ipin.sym} -300 -50 0 0 {name=p6 lab=t1}
C {devices/ipin.sym} -300 -20 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -300 10 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -300 40 0 0 {name=p9 lab=t4}
C {devices/ipin.sym} -300 70 0 0 {name=p10 lab=t5}
C {devices/ipin.sym} -300 100 0 0 {name=p11 lab=t6}
C {devices/ipin.sym} -300 130 0 0 {name=p12 lab=b0}
C {devices/ipin.sym} -300 160 0 0 {name=p13 lab=b1}
C {devices/ipin.sym} -300 190 0 0 {name=p14 lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=9.6u ng=4 m=1 as=2.544e-12 ad=1.824e-12 ps=16.52e-6 pd=11.12e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=xref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=1u w=32u ng=16 m=1 as=6.68e-12 ad=6.08e-12 ps=42.68e-6 pd=38.08e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=xref}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=iref}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.13u w=14.4u ng=4 m=1 as=3.816e-12 ad=2.736e-12 ps=23.72e-6 pd=15.92e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=idac}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=xbase}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=1u w=48u ng=24 m=1 as=9.72e-12 ad=9.12e-12 ps=61.72e-6 pd=57.12e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=xbase}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 220 130 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M5 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=idac}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=t0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=xt0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=xt0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 lab=idac}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=t1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 lab=xt1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 70 0 0 {name=l29 lab=xt1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=iref}
C {devices/lab_pin.sym} 620 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M9 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l33 lab=idac}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=t2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l35 lab=xt2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 70 0 0 {name=l37 lab=xt2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l38 lab=iref}
C {devices/lab_pin.sym} 820 130 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M11 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=idac}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=t3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l43 lab=xt3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M12 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 lab=xt3}
C {devices/lab_pin.sym} 980 100 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M13 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=idac}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=t4}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=xt4}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M14 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l53 lab=xt4}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l54 lab=iref}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M15 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l57 lab=idac}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=t5}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l59 lab=xt5}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=M16 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l61 lab=xt5}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l62 lab=iref}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M17 l=0.13u w=4.8u ng=2 m=1 as=1.632e-12 ad=0.912e-12 ps=10.96e-6 pd=5.56e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l65 lab=idac}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=t6}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l67 lab=xt6}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M18 l=1u w=16u ng=8 m=1 as=3.64e-12 ad=3.04e-12 ps=23.64e-6 pd=19.04e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l69 lab=xt6}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l70 lab=iref}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M19 l=0.13u w=2.4u ng=1 m=1 as=0.816e-12 ad=0.816e-12 ps=5.48e-6 pd=5.48e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l73 lab=idac}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=b2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l75 lab=xb2}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M20 l=1u w=8u ng=4 m=1 as=2.12e-12 ad=1.52e-12 ps=14.12e-6 pd=9.52e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l77 lab=xb2}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M21 l=0.13u w=1.2u ng=1 m=1 as=0.408e-12 ad=0.408e-12 ps=3.08e-6 pd=3.08e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l81 lab=idac}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 lab=b1}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l83 lab=xb1}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M22 l=1u w=4u ng=2 m=1 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l85 lab=xb1}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l86 lab=iref}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l89 lab=idac}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l90 lab=b0}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l91 lab=xb0}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=M24 l=1u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l93 lab=xb0}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l94 lab=iref}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l96 lab=vss}
