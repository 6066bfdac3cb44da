v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vset}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=vfb}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vdrain}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vmod}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MT l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 90 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=vmod}
T {80 uA tail, 8 units} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 400 60 0 1 {name=l6 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 440 90 0 0 {name=l7 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 440 60 0 0 {name=l8 sig_type=std_logic lab=vmod}
T {gm 0.4 mS at 40 uA, 4x area for offset} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 720 60 0 1 {name=l10 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 760 90 0 0 {name=l11 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 760 60 0 0 {name=l12 sig_type=std_logic lab=vmod}
T {gm 0.4 mS at 40 uA, 4x area for offset} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l14 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Vgs 0.75 V, 4x area for offset} 1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 60 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l17 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1360 60 0 1 {name=l18 sig_type=std_logic lab=mir}
C {devices/lab_pin.sym} 1400 90 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Vgs 0.75 V, 4x area for offset} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 60 0 0 {name=M6 l=1u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1680 60 0 1 {name=l22 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {120 uA at M3 density, 18 MHz bw at ss_hot 0.1 V} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 270 0 0 {name=l25 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 80 300 0 1 {name=l26 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 120 330 0 0 {name=l27 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 120 300 0 0 {name=l28 sig_type=std_logic lab=vmod}
T {diode, fold pole above 1 GHz} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 300 0 0 {name=M8 l=0.5u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l29 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 400 300 0 1 {name=l30 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 440 330 0 0 {name=l31 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 440 300 0 0 {name=l32 sig_type=std_logic lab=vmod}
T {x3 mirror, 360 uA} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 300 0 0 {name=M9 l=1u w=72u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 300 0 1 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {360 uA sink, matches M8} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 300 0 0 {name=CM1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l37 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 1060 330 0 0 {name=l38 sig_type=std_logic lab=zero}
T {outer Miller, crossover 20 to 35 MHz} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 300 0 0 {name=RZ w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l39 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1380 330 0 0 {name=l40 sig_type=std_logic lab=stage1}
T {1 kohm nulling resistor} 1320 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RL w=2e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l41 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l42 sig_type=std_logic lab=lag}
T {10 kohm, lag zero near 3 MHz} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 540 0 0 {name=CL model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 510 0 0 {name=l43 sig_type=std_logic lab=lag}
C {devices/lab_pin.sym} 100 570 0 0 {name=l44 sig_type=std_logic lab=vss}
T {5.6 pF, damps the no-load inner loop} 40 590 0 0 0.2 0.2 {}
