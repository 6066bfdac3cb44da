v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=env_div}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=fb_div}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=lo}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=lo_b}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=hold}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vset}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vfb}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=pbias}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vmod}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 100 60 0 0 {name=RS1 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l1 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 100 90 0 0 {name=l2 sig_type=std_logic lab=vss}
T {4 kohm unit, 100 kohm string} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=RS2 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l3 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 420 90 0 0 {name=l4 sig_type=std_logic lab=r1}
T {4 kohm unit, 100 kohm string} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 60 0 0 {name=RS3 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 30 0 0 {name=l5 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 740 90 0 0 {name=l6 sig_type=std_logic lab=r2}
T {4 kohm unit, 100 kohm string} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 60 0 0 {name=RS4 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l7 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l8 sig_type=std_logic lab=r3}
T {4 kohm unit, 100 kohm string} 1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 60 0 0 {name=RS5 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l9 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l10 sig_type=std_logic lab=r4}
T {4 kohm unit, 100 kohm string} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 60 0 0 {name=RS6 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l11 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1700 90 0 0 {name=l12 sig_type=std_logic lab=t5}
T {4 kohm unit, 100 kohm string} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=RS7 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 270 0 0 {name=l13 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 100 330 0 0 {name=l14 sig_type=std_logic lab=r6}
T {4 kohm unit, 100 kohm string} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=RS8 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 270 0 0 {name=l15 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 420 330 0 0 {name=l16 sig_type=std_logic lab=r7}
T {4 kohm unit, 100 kohm string} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 300 0 0 {name=RS9 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 270 0 0 {name=l17 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 740 330 0 0 {name=l18 sig_type=std_logic lab=r8}
T {4 kohm unit, 100 kohm string} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 300 0 0 {name=RS10 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l19 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l20 sig_type=std_logic lab=r9}
T {4 kohm unit, 100 kohm string} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 300 0 0 {name=RS11 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l21 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l22 sig_type=std_logic lab=r10}
T {4 kohm unit, 100 kohm string} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RS12 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l23 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l24 sig_type=std_logic lab=t11}
T {4 kohm unit, 100 kohm string} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=RS13 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 510 0 0 {name=l25 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 100 570 0 0 {name=l26 sig_type=std_logic lab=r12}
T {4 kohm unit, 100 kohm string} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RS14 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l27 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 420 570 0 0 {name=l28 sig_type=std_logic lab=r13}
T {4 kohm unit, 100 kohm string} 360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 540 0 0 {name=RS15 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l29 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 740 570 0 0 {name=l30 sig_type=std_logic lab=r14}
T {4 kohm unit, 100 kohm string} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 540 0 0 {name=RS16 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l31 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l32 sig_type=std_logic lab=r15}
T {4 kohm unit, 100 kohm string} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 540 0 0 {name=RS17 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l33 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l34 sig_type=std_logic lab=r16}
T {4 kohm unit, 100 kohm string} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 540 0 0 {name=RS18 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l35 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l36 sig_type=std_logic lab=r17}
T {4 kohm unit, 100 kohm string} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 780 0 0 {name=RS19 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 750 0 0 {name=l37 sig_type=std_logic lab=r19}
C {devices/lab_pin.sym} 100 810 0 0 {name=l38 sig_type=std_logic lab=r18}
T {4 kohm unit, 100 kohm string} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RS20 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l39 sig_type=std_logic lab=r20}
C {devices/lab_pin.sym} 420 810 0 0 {name=l40 sig_type=std_logic lab=r19}
T {4 kohm unit, 100 kohm string} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 780 0 0 {name=RS21 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 750 0 0 {name=l41 sig_type=std_logic lab=r21}
C {devices/lab_pin.sym} 740 810 0 0 {name=l42 sig_type=std_logic lab=r20}
T {4 kohm unit, 100 kohm string} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 780 0 0 {name=RS22 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l43 sig_type=std_logic lab=r22}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l44 sig_type=std_logic lab=r21}
T {4 kohm unit, 100 kohm string} 1000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 780 0 0 {name=RS23 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l45 sig_type=std_logic lab=r23}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l46 sig_type=std_logic lab=r22}
T {4 kohm unit, 100 kohm string} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 780 0 0 {name=RS24 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l47 sig_type=std_logic lab=r24}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l48 sig_type=std_logic lab=r23}
T {4 kohm unit, 100 kohm string} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1020 0 0 {name=RS25 w=1e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 990 0 0 {name=l49 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l50 sig_type=std_logic lab=r24}
T {4 kohm unit, 100 kohm string} 40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1020 0 0 {name=CT1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l51 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l52 sig_type=std_logic lab=vss}
T {2 pF, absorbs the mux kick} 360 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 1020 0 0 {name=CT2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 0 {name=l53 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 pF, absorbs the mux kick} 680 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1020 0 0 {name=SL l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 990 0 0 {name=l55 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1040 1020 0 1 {name=l56 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 1080 1050 0 0 {name=l57 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1080 1020 0 0 {name=l58 sig_type=std_logic lab=vss}
T {selects 0.5 x vref} 1000 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1020 0 0 {name=SH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 990 0 0 {name=l59 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1360 1020 0 1 {name=l60 sig_type=std_logic lab=lo_b}
C {devices/lab_pin.sym} 1400 1050 0 0 {name=l61 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l62 sig_type=std_logic lab=vss}
T {selects 1.1 x vref} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1020 0 0 {name=MT l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 990 0 0 {name=l63 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1680 1020 0 1 {name=l64 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l65 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1720 1020 0 0 {name=l66 sig_type=std_logic lab=vmod}
T {40 uA, decides within 5 ns} 1640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1260 0 0 {name=MA l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l67 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 80 1260 0 1 {name=l68 sig_type=std_logic lab=env_div}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l69 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l70 sig_type=std_logic lab=vmod}
T {pair, short L for speed} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1260 0 0 {name=MB l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l71 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 400 1260 0 1 {name=l72 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l73 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l74 sig_type=std_logic lab=vmod}
T {pair, short L for speed} 360 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1260 0 0 {name=MC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l75 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 720 1260 0 1 {name=l76 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 760 1290 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1260 0 0 {name=l78 sig_type=std_logic lab=vss}
T {mirror load, 20 uA} 680 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1260 0 0 {name=MD l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l79 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1040 1260 0 1 {name=l80 sig_type=std_logic lab=cmir}
C {devices/lab_pin.sym} 1080 1290 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l82 sig_type=std_logic lab=vss}
T {mirror load, 20 uA} 1000 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1260 0 0 {name=ME l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l83 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1360 1260 0 1 {name=l84 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 1260 0 0 {name=l86 sig_type=std_logic lab=vss}
T {10 uA at the MC density} 1320 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1260 0 0 {name=MF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1230 0 0 {name=l87 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1680 1260 0 1 {name=l88 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1720 1290 0 0 {name=l89 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1720 1260 0 0 {name=l90 sig_type=std_logic lab=vmod}
T {10 uA load, 1 unit} 1640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1500 0 0 {name=MG1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=l91 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 80 1500 0 1 {name=l92 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 120 1530 0 0 {name=l93 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 120 1500 0 0 {name=l94 sig_type=std_logic lab=vmod}
T {decision inverter} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1500 0 0 {name=MG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l95 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 400 1500 0 1 {name=l96 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l98 sig_type=std_logic lab=vss}
T {decision inverter} 360 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1500 0 0 {name=MH1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1470 0 0 {name=l99 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l100 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 760 1530 0 0 {name=l101 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l102 sig_type=std_logic lab=vmod}
T {decision inverter} 680 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1500 0 0 {name=MH2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1470 0 0 {name=l103 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1040 1500 0 1 {name=l104 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1080 1530 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1500 0 0 {name=l106 sig_type=std_logic lab=vss}
T {decision inverter} 1000 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1500 0 0 {name=SE l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1470 0 0 {name=l107 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1360 1500 0 1 {name=l108 sig_type=std_logic lab=sel_b}
C {devices/lab_pin.sym} 1400 1530 0 0 {name=l109 sig_type=std_logic lab=env_div}
C {devices/lab_pin.sym} 1400 1500 0 0 {name=l110 sig_type=std_logic lab=vss}
T {passes env_div below the cap} 1320 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1500 0 0 {name=SR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l111 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1680 1500 0 1 {name=l112 sig_type=std_logic lab=sel}
C {devices/lab_pin.sym} 1720 1530 0 0 {name=l113 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1720 1500 0 0 {name=l114 sig_type=std_logic lab=vss}
T {passes the cap level} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1740 0 0 {name=SF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1710 0 0 {name=l115 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l116 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 120 1770 0 0 {name=l117 sig_type=std_logic lab=fb_div}
C {devices/lab_pin.sym} 120 1740 0 0 {name=l118 sig_type=std_logic lab=vss}
T {dummy, matches SE} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1740 0 0 {name=RH w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l119 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l120 sig_type=std_logic lab=hold_slow}
T {soft start with CH} 360 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 1740 0 0 {name=CH model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1710 0 0 {name=l121 sig_type=std_logic lab=hold_slow}
C {devices/lab_pin.sym} 740 1770 0 0 {name=l122 sig_type=std_logic lab=vss}
T {soft start, about 1 us} 680 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1740 0 0 {name=SS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1710 0 0 {name=l123 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 1040 1740 0 1 {name=l124 sig_type=std_logic lab=hold_slow}
C {devices/lab_pin.sym} 1080 1770 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 1740 0 0 {name=l126 sig_type=std_logic lab=vss}
T {grounds vset while held} 1000 1790 0 0 0.2 0.2 {}
