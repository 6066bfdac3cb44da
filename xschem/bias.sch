v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=pass_en}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=clamp_lo}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=release}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=hold}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=lo}
C {devices/opin.sym} -300 320 0 0 {name=p9 lab=lo_b}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vmod}
C {devices/iopin.sym} -300 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MP1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 90 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=vmod}
T {10 uA unit, L 1u for rout} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=MP2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 60 0 1 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 90 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 60 0 0 {name=l8 sig_type=std_logic lab=vmod}
T {10 uA unit, L 1u for rout} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 60 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 60 0 1 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 90 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {gm reference, 10 uA} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=MN2 l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l15 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4 against MN1} 1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 60 0 0 {name=RB w=2e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l17 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l18 sig_type=std_logic lab=vss}
T {12 kohm sets 10 uA at tt} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 60 0 0 {name=CP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1700 90 0 0 {name=l20 sig_type=std_logic lab=pbias}
T {0.3 pF, holds pbias to vmod} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=CN model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 100 330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {0.3 pF, holds nbias} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 300 0 0 {name=CW1 model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 330 0 0 {name=l24 sig_type=std_logic lab=vss}
T {est. 150 fF, pbias run to opamp, clamp, pass} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 300 0 0 {name=CW2 model=cparasitic C=150f spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 330 0 0 {name=l26 sig_type=std_logic lab=vss}
T {est. 150 fF, nbias run to opamp} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 300 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l27 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l28 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l29 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l30 sig_type=std_logic lab=vmod}
T {weak pull-up, under 1 uA} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 300 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l31 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l32 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {pulls start low once running} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 300 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1680 300 0 1 {name=l36 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1720 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {kicks pbias low} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 540 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 510 0 0 {name=l39 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 80 540 0 1 {name=l40 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 120 570 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 540 0 0 {name=l42 sig_type=std_logic lab=vss}
T {holds start low while off} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 540 0 0 {name=MD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 0 {name=l43 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 540 0 1 {name=l44 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 440 570 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 440 540 0 0 {name=l46 sig_type=std_logic lab=vmod}
T {pbias to vmod while off} 360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 540 0 0 {name=MD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 510 0 0 {name=l47 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 720 540 0 1 {name=l48 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 760 570 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 540 0 0 {name=l50 sig_type=std_logic lab=vss}
T {nbias to vss while off} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 540 0 0 {name=MIE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l53 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {vdd inverter, small} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 540 0 0 {name=MIE2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 510 0 0 {name=l55 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 1360 540 0 1 {name=l56 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 540 0 0 {name=l58 sig_type=std_logic lab=vss}
T {vdd inverter, small} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 540 0 0 {name=MLE1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 510 0 0 {name=l59 sig_type=std_logic lab=e_xb}
C {devices/lab_pin.sym} 1680 540 0 1 {name=l60 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1720 570 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l62 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 780 0 0 {name=MLE2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 0 {name=l63 sig_type=std_logic lab=e_x}
C {devices/lab_pin.sym} 80 780 0 1 {name=l64 sig_type=std_logic lab=en_l}
C {devices/lab_pin.sym} 120 810 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 780 0 0 {name=l66 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MLE3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l67 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 780 0 1 {name=l68 sig_type=std_logic lab=e_x}
C {devices/lab_pin.sym} 440 810 0 0 {name=l69 sig_type=std_logic lab=e_xb}
C {devices/lab_pin.sym} 440 780 0 0 {name=l70 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 780 0 0 {name=MLE4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 750 0 0 {name=l71 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 720 780 0 1 {name=l72 sig_type=std_logic lab=e_xb}
C {devices/lab_pin.sym} 760 810 0 0 {name=l73 sig_type=std_logic lab=e_x}
C {devices/lab_pin.sym} 760 780 0 0 {name=l74 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 780 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l76 sig_type=std_logic lab=pass_en}
C {devices/lab_pin.sym} 1080 810 0 0 {name=l77 sig_type=std_logic lab=pass_en_l}
C {devices/lab_pin.sym} 1080 780 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {vdd inverter, small} 1000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 780 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l79 sig_type=std_logic lab=pass_en_l}
C {devices/lab_pin.sym} 1360 780 0 1 {name=l80 sig_type=std_logic lab=pass_en}
C {devices/lab_pin.sym} 1400 810 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 780 0 0 {name=l82 sig_type=std_logic lab=vss}
T {vdd inverter, small} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 780 0 0 {name=MLP1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 0 {name=l83 sig_type=std_logic lab=p_xb}
C {devices/lab_pin.sym} 1680 780 0 1 {name=l84 sig_type=std_logic lab=pass_en}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 780 0 0 {name=l86 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1020 0 0 {name=MLP2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 990 0 0 {name=l87 sig_type=std_logic lab=p_x}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l88 sig_type=std_logic lab=pass_en_l}
C {devices/lab_pin.sym} 120 1050 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1020 0 0 {name=l90 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1020 0 0 {name=MLP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 990 0 0 {name=l91 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 1020 0 1 {name=l92 sig_type=std_logic lab=p_x}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l93 sig_type=std_logic lab=p_xb}
C {devices/lab_pin.sym} 440 1020 0 0 {name=l94 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 360 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1020 0 0 {name=MLP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 990 0 0 {name=l95 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l96 sig_type=std_logic lab=p_xb}
C {devices/lab_pin.sym} 760 1050 0 0 {name=l97 sig_type=std_logic lab=p_x}
C {devices/lab_pin.sym} 760 1020 0 0 {name=l98 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 680 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1020 0 0 {name=MIL1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1020 0 1 {name=l100 sig_type=std_logic lab=clamp_lo}
C {devices/lab_pin.sym} 1080 1050 0 0 {name=l101 sig_type=std_logic lab=clamp_lo_l}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {vdd inverter, small} 1000 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1020 0 0 {name=MIL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 990 0 0 {name=l103 sig_type=std_logic lab=clamp_lo_l}
C {devices/lab_pin.sym} 1360 1020 0 1 {name=l104 sig_type=std_logic lab=clamp_lo}
C {devices/lab_pin.sym} 1400 1050 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l106 sig_type=std_logic lab=vss}
T {vdd inverter, small} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1020 0 0 {name=MLL1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 990 0 0 {name=l107 sig_type=std_logic lab=l_xb}
C {devices/lab_pin.sym} 1680 1020 0 1 {name=l108 sig_type=std_logic lab=clamp_lo}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1020 0 0 {name=l110 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 1640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1260 0 0 {name=MLL2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l111 sig_type=std_logic lab=l_x}
C {devices/lab_pin.sym} 80 1260 0 1 {name=l112 sig_type=std_logic lab=clamp_lo_l}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l114 sig_type=std_logic lab=vss}
T {overrides latch at vdd 1.08 V, ss_cold} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1260 0 0 {name=MLL3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l115 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 1260 0 1 {name=l116 sig_type=std_logic lab=l_x}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l117 sig_type=std_logic lab=l_xb}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l118 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 360 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1260 0 0 {name=MLL4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l119 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 720 1260 0 1 {name=l120 sig_type=std_logic lab=l_xb}
C {devices/lab_pin.sym} 760 1290 0 0 {name=l121 sig_type=std_logic lab=l_x}
C {devices/lab_pin.sym} 760 1260 0 0 {name=l122 sig_type=std_logic lab=vmod}
T {weak latch, 1u/1u} 680 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1260 0 0 {name=MBE1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l123 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1040 1260 0 1 {name=l124 sig_type=std_logic lab=e_x}
C {devices/lab_pin.sym} 1080 1290 0 0 {name=l125 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l126 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 1000 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1260 0 0 {name=MBE2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l127 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1360 1260 0 1 {name=l128 sig_type=std_logic lab=e_x}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1260 0 0 {name=l130 sig_type=std_logic lab=vss}
T {vmod buffer, small} 1320 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1260 0 0 {name=MBE3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l131 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1680 1260 0 1 {name=l132 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1720 1290 0 0 {name=l133 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 1720 1260 0 0 {name=l134 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 1640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1500 0 0 {name=MBE4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l135 sig_type=std_logic lab=en_h}
C {devices/lab_pin.sym} 80 1500 0 1 {name=l136 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l138 sig_type=std_logic lab=vss}
T {vmod buffer, small} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1500 0 0 {name=MBP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l139 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 1500 0 1 {name=l140 sig_type=std_logic lab=p_x}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l141 sig_type=std_logic lab=pass_hb}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l142 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 360 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1500 0 0 {name=MBP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1470 0 0 {name=l143 sig_type=std_logic lab=pass_hb}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l144 sig_type=std_logic lab=p_x}
C {devices/lab_pin.sym} 760 1530 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l146 sig_type=std_logic lab=vss}
T {vmod buffer, small} 680 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1500 0 0 {name=MR1 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l147 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1040 1500 0 1 {name=l148 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l149 sig_type=std_logic lab=rel_m}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l150 sig_type=std_logic lab=vmod}
T {NOR pull-up, drives MU gate} 1000 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 1500 0 0 {name=MR2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l151 sig_type=std_logic lab=rel_m}
C {devices/lab_pin.sym} 1360 1500 0 1 {name=l152 sig_type=std_logic lab=pass_hb}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l153 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1400 1500 0 0 {name=l154 sig_type=std_logic lab=vmod}
T {NOR pull-up, drives MU gate} 1320 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1500 0 0 {name=MR3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l155 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1680 1500 0 1 {name=l156 sig_type=std_logic lab=en_hb}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l158 sig_type=std_logic lab=vss}
T {NOR pull-down} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1740 0 0 {name=MR4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1710 0 0 {name=l159 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l160 sig_type=std_logic lab=pass_hb}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l161 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1740 0 0 {name=l162 sig_type=std_logic lab=vss}
T {NOR pull-down} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1740 0 0 {name=MH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1710 0 0 {name=l163 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 1740 0 1 {name=l164 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 440 1770 0 0 {name=l165 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 440 1740 0 0 {name=l166 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 360 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1740 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1710 0 0 {name=l167 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 720 1740 0 1 {name=l168 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 760 1770 0 0 {name=l169 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1740 0 0 {name=l170 sig_type=std_logic lab=vss}
T {vmod buffer, small} 680 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 1740 0 0 {name=MBL1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l171 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1040 1740 0 1 {name=l172 sig_type=std_logic lab=l_x}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l173 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 1080 1740 0 0 {name=l174 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 1000 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1740 0 0 {name=MBL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1710 0 0 {name=l175 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 1360 1740 0 1 {name=l176 sig_type=std_logic lab=l_x}
C {devices/lab_pin.sym} 1400 1770 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1740 0 0 {name=l178 sig_type=std_logic lab=vss}
T {vmod buffer, small} 1320 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1740 0 0 {name=MBL3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1710 0 0 {name=l179 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1680 1740 0 1 {name=l180 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 1720 1770 0 0 {name=l181 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1720 1740 0 0 {name=l182 sig_type=std_logic lab=vmod}
T {vmod buffer, small} 1640 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1980 0 0 {name=MBL4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1950 0 0 {name=l183 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 80 1980 0 1 {name=l184 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 120 2010 0 0 {name=l185 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1980 0 0 {name=l186 sig_type=std_logic lab=vss}
T {vmod buffer, small} 40 2030 0 0 0.2 0.2 {}
