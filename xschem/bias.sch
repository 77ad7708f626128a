v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=pvss lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=pidac lab=idac}
C {devices/opin.sym} -400 -140 0 0 {name=pvbp lab=vbp}
C {devices/opin.sym} -400 -120 0 0 {name=pvbpc lab=vbpc}
C {devices/opin.sym} -400 -100 0 0 {name=pvbn lab=vbn}
C {devices/opin.sym} -400 -80 0 0 {name=pvbnc lab=vbnc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M0 l=0.5u w=196u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X as=39.34p ad=37.24p ps=221.2u pd=206.6u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {seven units take the dac current} -10 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R0 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=idac}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vbp}
T {isolates the dac output, well inside the diode loop damping limit} 250 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPN l=0.5u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=12.74p ad=10.64p ps=73.64u pd=59.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=xpn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {two units} 510 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPNC l=0.5u w=26.67u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=9.067p ad=5.067p ps=54.69u pd=27.43u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 30 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l12 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=xpn}
C {devices/lab_pin.sym} 800 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {matches the folded branch vsd} 770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MBC l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 sig_type=std_logic lab=gyc}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {cascode replica, boosted like the slice} 1030 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MYT l=0.5u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.38p ad=2.38p ps=14.68u pd=14.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l19 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {booster tail, quarter unit} 1290 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MYA l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 sig_type=std_logic lab=gyc}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 20 200 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {booster input} -10 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MYB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 230 0 0 {name=l27 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 240 200 0 0 {name=l28 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 280 170 0 0 {name=l29 sig_type=std_logic lab=ys}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {booster reference} 250 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MYD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 170 0 0 {name=l31 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 500 200 0 0 {name=l32 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {booster mirror} 510 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MYO l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 170 0 0 {name=l35 sig_type=std_logic lab=gyc}
C {devices/lab_pin.sym} 760 200 0 0 {name=l36 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {booster mirror} 770 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RDT w=0.5e-6 l=180e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l40 sig_type=std_logic lab=vbnc}
T {vbnc divider, 0.14 vdd keeps both nmos of the stack saturated} 1030 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RDB w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l41 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l42 sig_type=std_logic lab=vss}
T {divider bottom} 1290 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l46 sig_type=std_logic lab=vss}
T {sink replica, drain held at vbnc} -10 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MPS l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 430 0 0 {name=l47 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 240 400 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {one unit} 250 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MST l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 370 0 0 {name=l51 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 500 400 0 0 {name=l52 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 540 430 0 0 {name=l53 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 540 400 0 0 {name=l54 sig_type=std_logic lab=vss}
T {self-cascode reference for the vbpc current} 510 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MSB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l55 sig_type=std_logic lab=vx}
C {devices/lab_pin.sym} 760 400 0 0 {name=l56 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 800 430 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l58 sig_type=std_logic lab=vss}
T {self-cascode bottom} 770 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MQT l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l59 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l60 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l61 sig_type=std_logic lab=zq}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l62 sig_type=std_logic lab=vss}
T {copy of the self-cascode, one unit} 1030 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQB l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l63 sig_type=std_logic lab=zq}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l64 sig_type=std_logic lab=vgc}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l66 sig_type=std_logic lab=vss}
T {copy of the self-cascode} 1290 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPD l=1.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 630 0 0 {name=l67 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 570 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {long diode, 0.2 v over the cascode vsg} -10 645 0 0 0.2 0.2 {}
