v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=strobe}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=q}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=qb}
T {strobe high evaluates, strobeb is made here} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l2 lab=strobeb}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=strobe}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l5 lab=strobeb}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=strobe}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {tail switch} 200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M3 l=0.13u w=10u ng=2 m=1 as=3.4e-12 ad=1.9e-12 ps=21.36e-6 pd=10.76e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l11 lab=strobeb}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 lab=vdd}
T {10u keeps the tail drop under 50 mV} 260 -260 0 0 0.2 0.2 {}
T {input quad, 24 um2 each for 0.45 mV per device} 400 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4 l=1u w=24u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=38.12e-6 pd=25.52e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l14 lab=sidea}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l15 lab=inp}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=1u w=24u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=38.12e-6 pd=25.52e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l18 lab=sidea}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19 lab=refn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M6 l=1u w=24u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=38.12e-6 pd=25.52e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l22 lab=sideb}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l23 lab=inn}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=M7 l=1u w=24u ng=4 m=1 as=6.36e-12 ad=4.56e-12 ps=38.12e-6 pd=25.52e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l26 lab=sideb}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l27 lab=refp}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l28 lab=vdd}
T {sidea takes inp and refn, so it carries less current when q is to be 1} 400 -120 0 0 0.2 0.2 {}
T {reset of the input drains} 1200 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l29 lab=sidea}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l31 lab=strobeb}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l33 lab=sideb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l35 lab=strobeb}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l36 lab=vss}
T {regenerative latch, long enough to stay under 30% of the offset} 400 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M10 l=0.3u w=8u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l37 lab=sidea}
C {devices/lab_pin.sym} 420 130 0 0 {name=l38 lab=outa}
C {devices/lab_pin.sym} 380 100 0 0 {name=l39 lab=outb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M11 l=0.3u w=8u ng=2 m=1 as=2.72e-12 ad=1.52e-12 ps=17.36e-6 pd=8.76e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 70 0 0 {name=l41 lab=sideb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l42 lab=outb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l43 lab=outa}
C {devices/lab_pin.sym} 620 100 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M12 l=0.5u w=4u ng=2 m=1 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 220 0 0 {name=l45 lab=outa}
C {devices/lab_pin.sym} 420 280 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l47 lab=outb}
C {devices/lab_pin.sym} 420 250 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M13 l=0.5u w=4u ng=2 m=1 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 220 0 0 {name=l49 lab=outb}
C {devices/lab_pin.sym} 620 280 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 580 250 0 0 {name=l51 lab=outa}
C {devices/lab_pin.sym} 620 250 0 0 {name=l52 lab=vss}
T {output reset} 800 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 220 0 0 {name=l53 lab=outa}
C {devices/lab_pin.sym} 820 280 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 780 250 0 0 {name=l55 lab=strobeb}
C {devices/lab_pin.sym} 820 250 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 as=0.34e-12 ad=0.34e-12 ps=2.68e-6 pd=2.68e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l57 lab=outb}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 980 250 0 0 {name=l59 lab=strobeb}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l60 lab=vss}
T {nor sr latch holds the decision while both outputs are reset low} 1200 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l62 lab=nor1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l63 lab=outa}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l65 lab=nor1}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l66 lab=q}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l67 lab=qb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 320 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l71 lab=outa}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 1420 350 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l75 lab=qb}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l78 lab=nor2}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l79 lab=outb}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l81 lab=nor2}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l82 lab=qb}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l83 lab=q}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l87 lab=outb}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 as=0.204e-12 ad=0.204e-12 ps=1.88e-6 pd=1.88e-6 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l91 lab=q}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l92 lab=vss}
