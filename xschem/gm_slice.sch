v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=pvdd lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=pvss lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=pinp lab=inp}
C {devices/ipin.sym} -400 -140 0 0 {name=pinn lab=inn}
C {devices/opin.sym} -400 -120 0 0 {name=poutp lab=outp}
C {devices/opin.sym} -400 -100 0 0 {name=poutn lab=outn}
C {devices/ipin.sym} -400 -80 0 0 {name=pvbp lab=vbp}
C {devices/ipin.sym} -400 -60 0 0 {name=pvbpc lab=vbpc}
C {devices/ipin.sym} -400 -40 0 0 {name=pvbnc lab=vbnc}
C {devices/ipin.sym} -400 -20 0 0 {name=pvbn lab=vbn}
C {devices/ipin.sym} -400 0 0 0 {name=pvcmc lab=vcmc}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTA1 l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail a unit, weak inversion for 0.1 v of headroom} -10 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MTA2 l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 30 0 0 {name=l5 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail a unit} 250 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MTA3 l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {tail a unit} 510 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MTA4 l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {tail a unit} 770 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MTB l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l17 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {tail b unit, one of five} 1030 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M1A l=0.5u w=2.98u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.013p ad=1.013p ps=6.64u pd=6.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l23 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=sa}
T {pair a, wider for third-order cancel} 1290 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2A l=0.5u w=2.98u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.013p ad=1.013p ps=6.64u pd=6.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=sa}
T {pair a} -10 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M1B l=0.5u w=1.98u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6732p ad=0.6732p ps=4.64u pd=4.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 230 0 0 {name=l29 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 170 0 0 {name=l31 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l32 sig_type=std_logic lab=sb}
T {pair b, cross-coupled} 250 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M2B l=0.5u w=1.98u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.6732p ad=0.6732p ps=4.64u pd=4.64u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 230 0 0 {name=l33 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 170 0 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l36 sig_type=std_logic lab=sb}
T {pair b} 510 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=MSP l=0.5u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.06p ad=15.96p ps=103.2u pd=88.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 230 0 0 {name=l37 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 800 170 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {three units, folded branch} 770 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 200 0 0 {name=MSN l=0.5u w=84u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X as=18.06p ad=15.96p ps=103.2u pd=88.56u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l41 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1060 170 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {three units, folded branch} 1030 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MCP l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l47 sig_type=std_logic lab=tp}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {pmos cascode} 1290 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCN l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 430 0 0 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 370 0 0 {name=l51 sig_type=std_logic lab=tn}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {pmos cascode} -10 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 400 0 0 {name=MKP l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=5.76p ad=5.76p ps=33.44u pd=33.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 370 0 0 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 280 430 0 0 {name=l55 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 280 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {boosted cascode, short for the folding pole} 250 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=MKN l=0.5u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=5.76p ad=5.76p ps=33.44u pd=33.44u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 370 0 0 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 540 430 0 0 {name=l59 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {boosted cascode} 510 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MFP l=2u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=11.84p ad=11.84p ps=66.96u pd=66.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 370 0 0 {name=l61 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 430 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {fixed sink, 3.5 units} 770 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 400 0 0 {name=MFN l=2u w=56u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X as=11.84p ad=11.84p ps=66.96u pd=66.96u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 370 0 0 {name=l65 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 430 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {fixed sink} 1030 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MGP l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l69 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {cmfb steering, two units} 1290 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MGN l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {cmfb steering} -10 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=MXTP l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 630 0 0 {name=l77 sig_type=std_logic lab=xsp}
C {devices/lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 570 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {booster tail, one unit for bandwidth} 250 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MXAP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 540 570 0 0 {name=l83 sig_type=std_logic lab=xsp}
C {devices/lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {booster input, short for vsg headroom} 510 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MXBP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 630 0 0 {name=l85 sig_type=std_logic lab=xmp}
C {devices/lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 800 570 0 0 {name=l87 sig_type=std_logic lab=xsp}
C {devices/lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {booster reference} 770 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MXDP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l89 sig_type=std_logic lab=xmp}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l90 sig_type=std_logic lab=xmp}
C {devices/lab_pin.sym} 1060 630 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l92 sig_type=std_logic lab=vss}
T {booster mirror} 1030 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MXOP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l93 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l94 sig_type=std_logic lab=xmp}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l96 sig_type=std_logic lab=vss}
T {booster mirror} 1290 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MXTN l=0.5u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.42p ad=5.32p ps=44.12u pd=29.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 830 0 0 {name=l97 sig_type=std_logic lab=xsn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {booster tail, one unit for bandwidth} -10 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 800 0 0 {name=MXAN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 280 830 0 0 {name=l101 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 240 800 0 0 {name=l102 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 280 770 0 0 {name=l103 sig_type=std_logic lab=xsn}
C {devices/lab_pin.sym} 280 800 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {booster input, short for vsg headroom} 250 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MXBN l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 540 830 0 0 {name=l105 sig_type=std_logic lab=xmn}
C {devices/lab_pin.sym} 500 800 0 0 {name=l106 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 540 770 0 0 {name=l107 sig_type=std_logic lab=xsn}
C {devices/lab_pin.sym} 540 800 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {booster reference} 510 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MXDN l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 800 770 0 0 {name=l109 sig_type=std_logic lab=xmn}
C {devices/lab_pin.sym} 760 800 0 0 {name=l110 sig_type=std_logic lab=xmn}
C {devices/lab_pin.sym} 800 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 800 0 0 {name=l112 sig_type=std_logic lab=vss}
T {booster mirror} 770 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MXON l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l113 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l114 sig_type=std_logic lab=xmn}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {booster mirror} 1030 845 0 0 0.2 0.2 {}
