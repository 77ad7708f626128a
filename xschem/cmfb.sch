v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tails, 0.31 unit each, so the diode gets 0.62 unit} 0 -390 0 0 0.25 0.25 {}
T {senses outp} -160 -110 0 0 0.2 0.2 {}
T {senses outn} 980 -110 0 0 0.2 0.2 {}
T {sense pairs in weak inversion for headroom at 0.57 V} 160 -450 0 0 0.2 0.2 {}
T {degeneration for 150 mV of linear range} 80 -130 0 0 0.2 0.2 {}
T {cascoded diode, sized so the output cm lands on vref} 500 260 0 0 0.2 0.2 {}
T {cascode keeps the diode vds near the steering vds} 530 160 0 0 0.2 0.2 {}
T {cascode bias} 1160 -390 0 0 0.25 0.25 {}
T {eighth of a unit} 1260 -250 0 0 0.2 0.2 {}
T {self-cascode, top at the current density of mdc,
bottom length sets the diode vds} 1260 220 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -320 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 460 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -60 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 1060 -60 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} 420 20 0 0 {name=p5 lab=vref}
C {devices/opin.sym} 720 60 0 0 {name=p6 lab=vcmc}
C {devices/ipin.sym} -200 -180 0 0 {name=p7 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=MTA1 l=0.5u w=8.75u ng=1 m=1 as=2.975p ad=2.975p ps=18.18u pd=18.18u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -240 0 0 {name=MTB1 l=0.5u w=8.75u ng=1 m=1 as=2.975p ad=2.975p ps=18.18u pd=18.18u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -240 0 1 {name=MTA2 l=0.5u w=8.75u ng=1 m=1 as=2.975p ad=2.975p ps=18.18u pd=18.18u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -240 0 1 {name=MTB2 l=0.5u w=8.75u ng=1 m=1 as=2.975p ad=2.975p ps=18.18u pd=18.18u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -60 0 1 {name=MB1 l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -60 0 1 {name=MA2 l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/rppd.sym} 170 -150 3 0 {name=R1 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 770 -150 1 0 {name=R2 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 340 0 0 {name=MD l=2u w=9.1u ng=1 m=1 as=3.094p ad=3.094p ps=18.88u pd=18.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 180 0 1 {name=MDC l=0.5u w=5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -240 0 0 {name=MTC l=0.5u w=3.5u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MCT l=0.5u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 340 0 0 {name=MCB l=12u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_wire.sym} 80 -150 0 0 {name=l1 lab=sa1}
C {devices/lab_wire.sym} 260 -150 0 0 {name=l2 lab=sb1}
C {devices/lab_wire.sym} 680 -150 0 0 {name=l3 lab=sb2}
C {devices/lab_wire.sym} 860 -150 0 0 {name=l4 lab=sa2}
C {devices/lab_wire.sym} 470 260 0 0 {name=l5 lab=vdm}
C {devices/lab_wire.sym} 800 180 0 0 {name=l6 lab=vbc}
C {devices/lab_wire.sym} 1220 240 0 0 {name=l7 lab=vx}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 470 180 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 470 340 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1220 340 0 1 {name=l17 lab=vss}
N -200 -320 20 -320 {lab=vdd}
N 20 -320 40 -320 {lab=vdd}
N 40 -320 320 -320 {lab=vdd}
N 320 -320 340 -320 {lab=vdd}
N 340 -320 600 -320 {lab=vdd}
N 600 -320 620 -320 {lab=vdd}
N 620 -320 900 -320 {lab=vdd}
N 900 -320 920 -320 {lab=vdd}
N 920 -320 1220 -320 {lab=vdd}
N 1220 -320 1240 -320 {lab=vdd}
N 20 -270 20 -320 {lab=vdd}
N 20 -240 40 -240 {lab=vdd}
N 40 -240 40 -320 {lab=vdd}
N 320 -270 320 -320 {lab=vdd}
N 320 -240 340 -240 {lab=vdd}
N 340 -240 340 -320 {lab=vdd}
N 620 -270 620 -320 {lab=vdd}
N 620 -240 600 -240 {lab=vdd}
N 600 -240 600 -320 {lab=vdd}
N 920 -270 920 -320 {lab=vdd}
N 920 -240 900 -240 {lab=vdd}
N 900 -240 900 -320 {lab=vdd}
N 1220 -270 1220 -320 {lab=vdd}
N 1220 -240 1240 -240 {lab=vdd}
N 1240 -240 1240 -320 {lab=vdd}
N -200 -180 -20 -180 {lab=vbp}
N -20 -180 280 -180 {lab=vbp}
N 280 -180 660 -180 {lab=vbp}
N 660 -180 960 -180 {lab=vbp}
N 960 -180 1180 -180 {lab=vbp}
N -20 -240 -20 -180 {lab=vbp}
N 280 -240 280 -180 {lab=vbp}
N 660 -240 660 -180 {lab=vbp}
N 960 -240 960 -180 {lab=vbp}
N 1180 -240 1180 -180 {lab=vbp}
N 20 -210 20 -150 {lab=sa1}
N 20 -150 20 -90 {lab=sa1}
N 20 -150 140 -150 {lab=sa1}
N 320 -210 320 -150 {lab=sb1}
N 320 -150 320 -90 {lab=sb1}
N 200 -150 320 -150 {lab=sb1}
N 620 -210 620 -150 {lab=sb2}
N 620 -150 620 -90 {lab=sb2}
N 620 -150 740 -150 {lab=sb2}
N 920 -210 920 -150 {lab=sa2}
N 920 -150 920 -90 {lab=sa2}
N 800 -150 920 -150 {lab=sa2}
N -200 -60 -20 -60 {lab=outp}
N 960 -60 1060 -60 {lab=outn}
N 360 -60 470 -60 {lab=vref}
N 470 -60 580 -60 {lab=vref}
N 470 -60 470 20 {lab=vref}
N 420 20 470 20 {lab=vref}
N 20 -30 20 0 {lab=vss}
N 920 -30 920 0 {lab=vss}
N 320 -30 320 60 {lab=vcmc}
N 620 -30 620 60 {lab=vcmc}
N 320 60 470 60 {lab=vcmc}
N 470 60 620 60 {lab=vcmc}
N 620 60 720 60 {lab=vcmc}
N 470 60 470 100 {lab=vcmc}
N 470 100 470 150 {lab=vcmc}
N 380 100 470 100 {lab=vcmc}
N 380 100 380 340 {lab=vcmc}
N 380 340 430 340 {lab=vcmc}
N 470 210 470 310 {lab=vdm}
N 510 180 1140 180 {lab=vbc}
N 1220 -210 1220 100 {lab=vbc}
N 1220 100 1220 150 {lab=vbc}
N 1140 100 1220 100 {lab=vbc}
N 1140 100 1140 180 {lab=vbc}
N 1140 180 1140 340 {lab=vbc}
N 1140 180 1180 180 {lab=vbc}
N 1140 340 1180 340 {lab=vbc}
N 1220 210 1220 310 {lab=vx}
N -200 460 470 460 {lab=vss}
N 470 460 1220 460 {lab=vss}
N 470 370 470 460 {lab=vss}
N 1220 370 1220 460 {lab=vss}
