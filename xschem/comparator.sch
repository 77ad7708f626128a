v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {q high means inp was above inn when strobe rose} -600 -660 0 0 0.3 0.3 {}
T {strobe inverter} -340 -380 0 0 0.2 0.2 {}
T {tail bias, about 6 uA} -120 -540 0 0 0.2 0.2 {}
T {tail on through the search, about 70 uA at tt, off once en falls} 160 -540 0 0 0.2 0.2 {}
T {the tail never switches, so the input channels stay formed and the
floating top plates see no kick when strobe rises} 160 -520 0 0 0.15 0.15 {}
T {12 um2 each in a well on the tail, narrow for a short aperture} 360 -360 0 0 0.2 0.2 {}
T {wide latch pmos keeps its share of the offset low} 360 -260 0 0 0.2 0.2 {}
T {long weak nmos latch regenerates only after the pmos side} 360 -100 0 0 0.2 0.2 {}
T {resets 0.52 um long at the on-resistance of minimum-length ones: minimum-size resets
with the nmos latch set offsets of several mV in the whole circuit. dp and dn reset near 50 mV} -160 -40 0 0 0.2 0.2 {}
T {inverters keep the latch state off outa and outb,
so the previous decision does not load one side} 380 260 0 0 0.15 0.15 {}
T {nor latch holds the decision while both sides reset} 680 -80 0 0 0.2 0.2 {}
N -320 -300 -320 -240 {lab=strobe}
N -320 -240 -320 -180 {lab=strobe}
N -360 -240 -320 -240 {lab=strobe}
N -280 -270 -280 -240 {lab=strobeb}
N -280 -240 -280 -210 {lab=strobeb}
N -280 -240 -220 -240 {lab=strobeb}
N 60 -450 120 -450 {lab=vbias}
N 120 -450 180 -450 {lab=vbias}
N 20 -420 20 -400 {lab=vbias}
N 20 -400 120 -400 {lab=vbias}
N 120 -400 120 -450 {lab=vbias}
N 20 -400 -60 -400 {lab=vbias}
N -60 -400 -120 -400 {lab=vbias}
N -60 -420 -60 -400 {lab=vbias}
N 220 -420 220 -380 {lab=tail}
N 140 -380 160 -380 {lab=tail}
N 160 -380 220 -380 {lab=tail}
N 220 -380 260 -380 {lab=tail}
N 260 -380 280 -380 {lab=tail}
N 140 -380 140 -360 {lab=tail}
N 280 -380 280 -360 {lab=tail}
N 140 -330 160 -330 {lab=tail}
N 160 -330 160 -380 {lab=tail}
N 280 -330 260 -330 {lab=tail}
N 260 -330 260 -380 {lab=tail}
N 100 -330 60 -330 {lab=inp}
N 320 -330 360 -330 {lab=inn}
N 140 -300 140 -280 {lab=dp}
N 140 -280 140 -260 {lab=dp}
N -40 -280 140 -280 {lab=dp}
N 280 -300 280 -280 {lab=dn}
N 280 -280 280 -260 {lab=dn}
N 440 -280 280 -280 {lab=dn}
N 140 -200 140 -150 {lab=outa}
N 140 -150 140 -130 {lab=outa}
N 140 -150 340 -150 {lab=outa}
N -40 -150 140 -150 {lab=outa}
N 320 -230 340 -230 {lab=outa}
N 340 -230 340 -150 {lab=outa}
N 340 -150 340 -100 {lab=outa}
N 320 -100 340 -100 {lab=outa}
N 340 -100 340 150 {lab=outa}
N 280 -200 280 -180 {lab=outb}
N 280 -180 280 -130 {lab=outb}
N 280 -180 80 -180 {lab=outb}
N 440 -180 280 -180 {lab=outb}
N 100 -230 80 -230 {lab=outb}
N 80 -230 80 -180 {lab=outb}
N 80 -180 80 -100 {lab=outb}
N 100 -100 80 -100 {lab=outb}
N 80 -100 80 400 {lab=outb}
N 340 150 400 150 {lab=outa}
N 400 100 400 150 {lab=outa}
N 400 150 400 200 {lab=outa}
N 440 130 440 150 {lab=outai}
N 440 150 440 170 {lab=outai}
N 440 150 540 150 {lab=outai}
N 540 100 540 150 {lab=outai}
N 540 150 540 200 {lab=outai}
N 580 130 580 150 {lab=seta}
N 580 150 580 170 {lab=seta}
N 580 150 700 150 {lab=seta}
N 80 400 400 400 {lab=outb}
N 400 350 400 400 {lab=outb}
N 400 400 400 450 {lab=outb}
N 440 380 440 400 {lab=outbi}
N 440 400 440 420 {lab=outbi}
N 440 400 540 400 {lab=outbi}
N 540 350 540 400 {lab=outbi}
N 540 400 540 450 {lab=outbi}
N 580 380 580 400 {lab=setb}
N 580 400 580 420 {lab=setb}
N 580 400 700 400 {lab=setb}
N 700 0 700 150 {lab=seta}
N 700 150 700 180 {lab=seta}
N 700 0 740 0 {lab=seta}
N 700 180 740 180 {lab=seta}
N 780 30 780 50 {lab=nq}
N 780 110 780 130 {lab=q}
N 780 130 780 150 {lab=q}
N 780 130 860 130 {lab=q}
N 860 130 860 150 {lab=q}
N 700 350 700 400 {lab=setb}
N 700 400 700 530 {lab=setb}
N 700 350 740 350 {lab=setb}
N 700 530 740 530 {lab=setb}
N 780 380 780 400 {lab=nqb}
N 780 460 780 480 {lab=qb}
N 780 480 780 500 {lab=qb}
N 780 480 860 480 {lab=qb}
N 860 480 860 500 {lab=qb}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -600 -450 0 0 {name=p6 lab=q}
C {devices/opin.sym} -600 -420 0 0 {name=p7 lab=qb}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -280 -150 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -360 -240 0 0 {name=l5 lab=strobe}
C {devices/lab_pin.sym} -220 -240 0 1 {name=l6 lab=strobeb}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -450 0 1 {name=MBI l=1u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} -120 -370 0 0 {name=RBI w=0.5e-6 l=230e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MT l=1u w=48u ng=12 m=1 as=10.32p ad=9.12p ps=61.16u pd=52.56u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -330 0 0 {name=M1 l=0.5u w=24u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -330 0 1 {name=M2 l=0.5u w=24u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 60 -330 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 360 -330 0 1 {name=l13 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -230 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 140 -230 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -230 0 1 {name=M4 l=0.5u w=16u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=M5 l=2u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 140 -100 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 1 {name=M6 l=2u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 -70 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -250 0 0 {name=MR1 l=0.52u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l20 lab=strobeb}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} -40 -250 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -250 0 1 {name=MR2 l=0.52u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 480 -250 0 1 {name=l23 lab=strobeb}
C {devices/lab_pin.sym} 440 -220 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 440 -250 0 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -120 0 0 {name=MR3 l=0.52u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l26 lab=strobeb}
C {devices/lab_pin.sym} -40 -90 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} -40 -120 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -150 0 1 {name=MR4 l=0.52u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l29 lab=strobeb}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MA1 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 70 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 440 100 0 1 {name=l33 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=MA2 l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 230 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 440 200 0 1 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 70 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 580 100 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MA4 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 230 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 200 0 1 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 350 0 0 {name=MB1 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 320 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 440 350 0 1 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 450 0 0 {name=MB2 l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 440 480 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 440 450 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 350 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 320 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 580 350 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 450 0 0 {name=MB4 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 580 480 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 450 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 0 0 0 {name=MQ1 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=MQ2 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 80 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 780 80 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 180 0 0 {name=MQ3 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 210 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 780 180 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 180 0 1 {name=MQ4 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 180 0 1 {name=l54 lab=qb}
C {devices/lab_pin.sym} 860 210 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 860 180 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 860 130 0 1 {name=l57 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 350 0 0 {name=MQB1 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 320 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 780 350 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 430 0 0 {name=MQB2 l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 740 430 0 0 {name=l60 lab=q}
C {devices/lab_pin.sym} 780 430 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 530 0 0 {name=MQB3 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 780 560 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 780 530 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 530 0 1 {name=MQB4 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 900 530 0 1 {name=l64 lab=q}
C {devices/lab_pin.sym} 860 560 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 860 530 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 860 480 0 1 {name=l67 lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -310 0 0 {name=MEN l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -160 -310 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} -120 -280 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -120 -310 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -450 0 1 {name=MPD l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} -20 -450 0 1 {name=l70 lab=en}
C {devices/lab_pin.sym} -60 -480 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -60 -450 0 0 {name=l72 lab=vdd}
T {after done, en low opens the bias branch and MPD lifts the tail gate to vdd;
2 um series nmos is about 1 kohm beside the bias resistor} -300 -500 0 0 0.15 0.15 {}
