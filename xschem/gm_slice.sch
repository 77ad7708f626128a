v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail a, four units} 0 -390 0 0 0.25 0.25 {}
T {wide for low vdsat} 0 -360 0 0 0.2 0.2 {}
T {tail b, one unit} 780 -390 0 0 0.25 0.25 {}
T {pair a, wider for third-order cancel, ic near 7} 200 -100 0 0 0.2 0.2 {}
T {each device two halves, as in the quad} 200 -80 0 0 0.2 0.2 {}
T {pair b, cross-coupled, ic near 3} 700 -100 0 0 0.2 0.2 {}
T {each device two halves, as in the quad} 700 -80 0 0 0.2 0.2 {}
T {folded branch, p side} 1160 -390 0 0 0.25 0.25 {}
T {three units} 1260 -250 0 0 0.2 0.2 {}
T {weak inversion} 1270 -130 0 0 0.2 0.2 {}
T {boosted cascode, short for the folding pole} 1280 110 0 0 0.2 0.2 {}
T {fixed sink, four units, long for output resistance} 1120 490 0 0 0.2 0.2 {}
T {cmfb steering, 1.5 units} 1360 520 0 0 0.2 0.2 {}
T {gain booster, p side} 1640 -390 0 0 0.25 0.25 {}
T {tail of one unit for bandwidth} 1760 -250 0 0 0.2 0.2 {}
T {long pair and mirror for gain} 1840 -10 0 0 0.2 0.2 {}
T {folded branch, n side} -560 -390 0 0 0.25 0.25 {}
T {gain booster, n side} -1060 -390 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1200 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 460 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -100 100 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -100 140 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 1320 -10 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -520 -10 0 1 {name=p6 lab=outn}
C {devices/ipin.sym} -1200 -180 0 0 {name=p7 lab=vbp}
C {devices/ipin.sym} -1200 -560 0 0 {name=p8 lab=vbpc}
C {devices/ipin.sym} -1200 -530 0 0 {name=p9 lab=vbnc}
C {devices/ipin.sym} -1200 -500 0 0 {name=p10 lab=vbn}
C {devices/ipin.sym} -1200 -470 0 0 {name=p11 lab=vcmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MTA1 l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -240 0 0 {name=MTA2 l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -240 0 0 {name=MTA3 l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=MTA4 l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MTB l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M1A_a l=0.5u w=1.49u ng=1 m=1 as=0.5066p ad=0.5066p ps=3.66u pd=3.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M1A_b l=0.5u w=1.49u ng=1 m=1 as=0.5066p ad=0.5066p ps=3.66u pd=3.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2A_a l=0.5u w=1.49u ng=1 m=1 as=0.5066p ad=0.5066p ps=3.66u pd=3.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M2A_b l=0.5u w=1.49u ng=1 m=1 as=0.5066p ad=0.5066p ps=3.66u pd=3.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M1B_a l=0.5u w=0.99u ng=1 m=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M1B_b l=0.5u w=0.99u ng=1 m=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=M2B_a l=0.5u w=0.99u ng=1 m=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M2B_b l=0.5u w=0.99u ng=1 m=1 as=0.3366p ad=0.3366p ps=2.66u pd=2.66u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MSP l=0.5u w=84u ng=12 m=1 as=18.06p ad=15.96p ps=103.2u pd=88.56u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -240 0 1 {name=MSN l=0.5u w=84u ng=12 m=1 as=18.06p ad=15.96p ps=103.2u pd=88.56u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MCP l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -100 0 1 {name=MCN l=0.5u w=40u ng=4 m=1 as=10.6p ad=7.6p ps=62.12u pd=41.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 80 0 1 {name=MKP l=0.5u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 80 0 0 {name=MKN l=0.5u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MFP l=2u w=64u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 1 {name=MFN l=2u w=64u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MGP l=2u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 380 0 1 {name=MGN l=2u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -240 0 0 {name=MXTP l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -60 0 0 {name=MXAP l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 1 {name=MXBP l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 120 0 0 {name=MXDP l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 120 0 1 {name=MXOP l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -240 0 1 {name=MXTN l=0.5u w=28u ng=4 m=1 as=7.42p ad=5.32p ps=44.12u pd=29.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 -60 0 1 {name=MXAN l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -60 0 0 {name=MXBN l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 120 0 1 {name=MXDN l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 120 0 0 {name=MXON l=2u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_wire.sym} 100 -140 0 0 {name=l1 lab=sa}
C {devices/lab_wire.sym} 880 -140 0 0 {name=l2 lab=sb}
C {devices/lab_wire.sym} 600 220 0 0 {name=l3 lab=fn}
C {devices/lab_wire.sym} 600 260 0 0 {name=l4 lab=fp}
C {devices/lab_wire.sym} 1220 -160 0 0 {name=l5 lab=tp}
C {devices/lab_wire.sym} -420 -160 0 0 {name=l6 lab=tn}
C {devices/lab_wire.sym} 1400 80 0 0 {name=l7 lab=gp}
C {devices/lab_wire.sym} -600 80 0 0 {name=l8 lab=gn}
C {devices/lab_wire.sym} 1690 -150 0 0 {name=l33 lab=xsp}
C {devices/lab_wire.sym} 1750 60 0 0 {name=l34 lab=xmp}
C {devices/lab_wire.sym} -950 -150 0 0 {name=l35 lab=xsn}
C {devices/lab_wire.sym} -950 60 0 0 {name=l36 lab=xmn}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l9 lab=vbpc}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1140 380 0 0 {name=l12 lab=vbn}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l14 lab=vcmc}
C {devices/lab_pin.sym} 1420 380 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1660 -60 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1860 -60 0 1 {name=l18 lab=vbnc}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} -340 -100 0 1 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} -420 -100 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} -420 80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -340 380 0 1 {name=l24 lab=vbn}
C {devices/lab_pin.sym} -420 380 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -520 380 0 1 {name=l26 lab=vcmc}
C {devices/lab_pin.sym} -620 380 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -860 -60 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} -980 -60 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -1060 -60 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} -860 120 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -980 120 0 0 {name=l32 lab=vss}
N -1200 -320 -940 -320 {lab=vdd}
N -940 -320 -920 -320 {lab=vdd}
N -920 -320 -440 -320 {lab=vdd}
N -440 -320 -420 -320 {lab=vdd}
N -420 -320 20 -320 {lab=vdd}
N 20 -320 40 -320 {lab=vdd}
N 40 -320 180 -320 {lab=vdd}
N 180 -320 200 -320 {lab=vdd}
N 200 -320 340 -320 {lab=vdd}
N 340 -320 360 -320 {lab=vdd}
N 360 -320 500 -320 {lab=vdd}
N 500 -320 520 -320 {lab=vdd}
N 520 -320 820 -320 {lab=vdd}
N 820 -320 840 -320 {lab=vdd}
N 840 -320 1220 -320 {lab=vdd}
N 1220 -320 1240 -320 {lab=vdd}
N 1240 -320 1720 -320 {lab=vdd}
N 1720 -320 1740 -320 {lab=vdd}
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
N 1220 -270 1220 -320 {lab=vdd}
N 1220 -240 1240 -240 {lab=vdd}
N 1240 -240 1240 -320 {lab=vdd}
N 1720 -270 1720 -320 {lab=vdd}
N 1720 -240 1740 -240 {lab=vdd}
N 1740 -240 1740 -320 {lab=vdd}
N -420 -270 -420 -320 {lab=vdd}
N -420 -240 -440 -240 {lab=vdd}
N -440 -240 -440 -320 {lab=vdd}
N -920 -270 -920 -320 {lab=vdd}
N -920 -240 -940 -240 {lab=vdd}
N -940 -240 -940 -320 {lab=vdd}
N -1200 -180 -880 -180 {lab=vbp}
N -880 -180 -380 -180 {lab=vbp}
N -380 -180 -20 -180 {lab=vbp}
N -20 -180 140 -180 {lab=vbp}
N 140 -180 300 -180 {lab=vbp}
N 300 -180 460 -180 {lab=vbp}
N 460 -180 780 -180 {lab=vbp}
N 780 -180 1180 -180 {lab=vbp}
N 1180 -180 1680 -180 {lab=vbp}
N -20 -240 -20 -180 {lab=vbp}
N 140 -240 140 -180 {lab=vbp}
N 300 -240 300 -180 {lab=vbp}
N 460 -240 460 -180 {lab=vbp}
N 780 -240 780 -180 {lab=vbp}
N 1180 -240 1180 -180 {lab=vbp}
N 1680 -240 1680 -180 {lab=vbp}
N -380 -240 -380 -180 {lab=vbp}
N -880 -240 -880 -180 {lab=vbp}
N 20 -210 20 -140 {lab=sa}
N 180 -210 180 -140 {lab=sa}
N 340 -210 340 -140 {lab=sa}
N 500 -210 500 -140 {lab=sa}
N 20 -140 180 -140 {lab=sa}
N 180 -140 240 -140 {lab=sa}
N 240 -140 340 -140 {lab=sa}
N 340 -140 440 -140 {lab=sa}
N 440 -140 500 -140 {lab=sa}
N 500 -140 540 -140 {lab=sa}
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
N 820 -140 840 -140 {lab=sb}
N 840 -140 940 -140 {lab=sb}
N 940 -140 1040 -140 {lab=sb}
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
N 200 100 300 100 {lab=inp}
N 300 100 700 100 {lab=inp}
N 700 100 800 100 {lab=inp}
N 200 0 200 100 {lab=inp}
N 700 0 700 100 {lab=inp}
N -100 140 400 140 {lab=inn}
N 400 140 500 140 {lab=inn}
N 500 140 900 140 {lab=inn}
N 900 140 1000 140 {lab=inn}
N 400 0 400 140 {lab=inn}
N 900 0 900 140 {lab=inn}
N 240 30 240 220 {lab=fn}
N 940 30 940 220 {lab=fn}
N 240 220 340 220 {lab=fn}
N 340 220 940 220 {lab=fn}
N 940 220 1040 220 {lab=fn}
N -420 220 240 220 {lab=fn}
N 440 30 440 260 {lab=fp}
N 740 30 740 260 {lab=fp}
N 440 260 540 260 {lab=fp}
N 540 260 740 260 {lab=fp}
N 740 260 840 260 {lab=fp}
N 840 260 1220 260 {lab=fp}
N 1220 -210 1220 -130 {lab=tp}
N 1140 -100 1180 -100 {lab=vbpc}
N 1220 -70 1220 -10 {lab=outp}
N 1220 -10 1220 50 {lab=outp}
N 1220 -10 1320 -10 {lab=outp}
N 1220 110 1220 260 {lab=fp}
N 1220 260 1220 300 {lab=fp}
N 1220 300 1220 350 {lab=fp}
N 1220 300 1420 300 {lab=fp}
N 1420 300 1420 350 {lab=fp}
N 1420 300 1560 300 {lab=fp}
N 1560 300 1560 -60 {lab=fp}
N 1560 -60 1620 -60 {lab=fp}
N 1140 380 1180 380 {lab=vbn}
N 1320 380 1380 380 {lab=vcmc}
N 1720 -210 1720 -150 {lab=xsp}
N 1660 -150 1720 -150 {lab=xsp}
N 1720 -150 1780 -150 {lab=xsp}
N 1660 -150 1660 -90 {lab=xsp}
N 1780 -150 1780 -90 {lab=xsp}
N 1820 -60 1860 -60 {lab=vbnc}
N 1660 -30 1660 80 {lab=gp}
N 1660 80 1660 90 {lab=gp}
N 1260 80 1660 80 {lab=gp}
N 1780 -30 1780 60 {lab=xmp}
N 1780 60 1780 90 {lab=xmp}
N 1700 120 1720 120 {lab=xmp}
N 1720 120 1740 120 {lab=xmp}
N 1720 120 1720 60 {lab=xmp}
N 1720 60 1780 60 {lab=xmp}
N -420 -210 -420 -130 {lab=tn}
N -380 -100 -340 -100 {lab=vbpc}
N -420 -70 -420 -10 {lab=outn}
N -420 -10 -420 50 {lab=outn}
N -520 -10 -420 -10 {lab=outn}
N -420 110 -420 220 {lab=fn}
N -420 220 -420 300 {lab=fn}
N -420 300 -420 350 {lab=fn}
N -620 300 -420 300 {lab=fn}
N -620 300 -620 350 {lab=fn}
N -760 300 -620 300 {lab=fn}
N -760 300 -760 -60 {lab=fn}
N -820 -60 -760 -60 {lab=fn}
N -380 380 -340 380 {lab=vbn}
N -580 380 -520 380 {lab=vcmc}
N -920 -210 -920 -150 {lab=xsn}
N -980 -150 -920 -150 {lab=xsn}
N -920 -150 -860 -150 {lab=xsn}
N -860 -150 -860 -90 {lab=xsn}
N -980 -150 -980 -90 {lab=xsn}
N -1060 -60 -1020 -60 {lab=vbnc}
N -860 -30 -860 80 {lab=gn}
N -860 80 -860 90 {lab=gn}
N -860 80 -460 80 {lab=gn}
N -980 -30 -980 60 {lab=xmn}
N -980 60 -980 90 {lab=xmn}
N -900 120 -920 120 {lab=xmn}
N -920 120 -940 120 {lab=xmn}
N -920 120 -920 60 {lab=xmn}
N -920 60 -980 60 {lab=xmn}
N -1200 460 -980 460 {lab=vss}
N -980 460 -860 460 {lab=vss}
N -860 460 -620 460 {lab=vss}
N -620 460 -420 460 {lab=vss}
N -420 460 1220 460 {lab=vss}
N 1220 460 1420 460 {lab=vss}
N 1420 460 1660 460 {lab=vss}
N 1660 460 1780 460 {lab=vss}
N 1220 410 1220 460 {lab=vss}
N 1420 410 1420 460 {lab=vss}
N 1660 150 1660 460 {lab=vss}
N 1780 150 1780 460 {lab=vss}
N -420 410 -420 460 {lab=vss}
N -620 410 -620 460 {lab=vss}
N -860 150 -860 460 {lab=vss}
N -980 150 -980 460 {lab=vss}
N 340 -30 340 -60 {lab=sa}
N 340 -60 340 -140 {lab=sa}
N 340 0 370 0 {lab=sa}
N 370 0 370 -60 {lab=sa}
N 370 -60 340 -60 {lab=sa}
N 300 0 300 100 {lab=inp}
N 340 30 340 220 {lab=fn}
N 540 -30 540 -60 {lab=sa}
N 540 -60 540 -140 {lab=sa}
N 540 0 570 0 {lab=sa}
N 570 0 570 -60 {lab=sa}
N 570 -60 540 -60 {lab=sa}
N 500 0 500 140 {lab=inn}
N 540 30 540 260 {lab=fp}
N 840 -30 840 -60 {lab=sb}
N 840 -60 840 -140 {lab=sb}
N 840 0 870 0 {lab=sb}
N 870 0 870 -60 {lab=sb}
N 870 -60 840 -60 {lab=sb}
N 800 0 800 100 {lab=inp}
N 840 30 840 260 {lab=fp}
N 1040 -30 1040 -60 {lab=sb}
N 1040 -60 1040 -140 {lab=sb}
N 1040 0 1070 0 {lab=sb}
N 1070 0 1070 -60 {lab=sb}
N 1070 -60 1040 -60 {lab=sb}
N 1000 0 1000 140 {lab=inn}
N 1040 30 1040 220 {lab=fn}
