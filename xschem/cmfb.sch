v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=pvss lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=poutp lab=outp}
C {devices/ipin.sym} -400 -140 0 0 {name=poutn lab=outn}
C {devices/ipin.sym} -400 -120 0 0 {name=pvref lab=vref}
C {devices/opin.sym} -400 -100 0 0 {name=pvcmc lab=vcmc}
C {devices/ipin.sym} -400 -80 0 0 {name=pvbp lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTA1 l=0.5u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.975p ad=2.975p ps=18.18u pd=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail, 0.31 unit} -10 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MTB1 l=0.5u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.975p ad=2.975p ps=18.18u pd=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MTA2 l=0.5u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.975p ad=2.975p ps=18.18u pd=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MTB2 l=0.5u w=8.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.975p ad=2.975p ps=18.18u pd=18.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {senses outp} 1030 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {reference side} 1290 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MA2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {senses outn} -10 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MB2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=sb2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reference side} 250 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R1 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l33 sig_type=std_logic lab=sa1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l34 sig_type=std_logic lab=sb1}
T {degeneration for 150 mv of linear range} 510 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R2 w=0.5e-6 l=290e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l35 sig_type=std_logic lab=sa2}
C {devices/lab_pin.sym} 780 230 0 0 {name=l36 sig_type=std_logic lab=sb2}
T {degeneration} 770 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MD l=2u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l37 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l38 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l40 sig_type=std_logic lab=vss}
T {diode, mirrors the steering pair} 1030 245 0 0 0.2 0.2 {}
