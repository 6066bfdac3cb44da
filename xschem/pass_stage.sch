v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=gate}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=release}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=env_in}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=env_div}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=fb_div}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vdrain}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=pbias}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vpass}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vmod}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
C {devices/ipin.sym} -300 400 0 0 {name=p11 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MP l=0.4u w=2400u ng=120 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=vpass}
C {devices/lab_pin.sym} 80 60 0 1 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 120 90 0 0 {name=l3 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 120 60 0 0 {name=l4 sig_type=std_logic lab=vpass}
T {50 mA at Vsd 0.55 V, gate 0.2 V, ss} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 60 0 0 {name=CM2 model=cap_cmim w=56e-6 l=56e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 90 0 0 {name=l6 sig_type=std_logic lab=vdrain}
T {4.7 pF inner Miller, exceeds MP gate 2.6 pF} 360 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=MU l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 30 0 0 {name=l7 sig_type=std_logic lab=vpass}
C {devices/lab_pin.sym} 720 60 0 1 {name=l8 sig_type=std_logic lab=release_slow}
C {devices/lab_pin.sym} 760 90 0 0 {name=l9 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 760 60 0 0 {name=l10 sig_type=std_logic lab=vpass}
T {holds gate near vpass against M9} 680 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 60 0 0 {name=RU w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 1060 90 0 0 {name=l12 sig_type=std_logic lab=release_slow}
T {soft release with CU} 1000 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=CU model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 30 0 0 {name=l13 sig_type=std_logic lab=release_slow}
C {devices/lab_pin.sym} 1380 90 0 0 {name=l14 sig_type=std_logic lab=vss}
T {soft release, no drain overshoot} 1320 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 60 0 0 {name=MS l=0.4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l15 sig_type=std_logic lab=vpass}
C {devices/lab_pin.sym} 1680 60 0 1 {name=l16 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l17 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l18 sig_type=std_logic lab=vpass}
T {one finger of MP (1/120), so the ratio holds at every corner} 1640 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 300 0 0 {name=MB l=1u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l23 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 400 300 0 1 {name=l24 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 440 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {twice MLM, outpulls MR once sense passes vref/2} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 300 0 0 {name=MR l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 270 0 0 {name=l27 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 760 330 0 0 {name=l29 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 760 300 0 0 {name=l30 sig_type=std_logic lab=vmod}
T {20 uA reference} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 300 0 0 {name=MC l=0.45u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l31 sig_type=std_logic lab=vpass}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l32 sig_type=std_logic lab=limit}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l33 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l34 sig_type=std_logic lab=vpass}
T {outpulls M9 when limiting} 1000 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 300 0 0 {name=RZ w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l35 sig_type=std_logic lab=limit}
T {25 kohm, zero near 7 MHz, damps the limit loop} 1270 300 0 0 0.2 0.2 {}
N 1240 330 1240 390 {lab=limit_zero}
C {sg13g2_pr/cap_cmim.sym} 1240 420 0 0 {name=CL model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l36 sig_type=std_logic lab=vss}
T {0.94 pF, dominant pole of the limit loop} 1270 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RE1 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l37 sig_type=std_logic lab=env_in}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l38 sig_type=std_logic lab=e1}
T {30 kohm unit, 150 kohm string} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 540 0 0 {name=RE2 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 510 0 0 {name=l39 sig_type=std_logic lab=e1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l40 sig_type=std_logic lab=e2}
T {30 kohm unit, 150 kohm string} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 540 0 0 {name=RE3 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 510 0 0 {name=l41 sig_type=std_logic lab=e2}
C {devices/lab_pin.sym} 420 570 0 0 {name=l42 sig_type=std_logic lab=env_div}
T {30 kohm unit, 150 kohm string} 360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 540 0 0 {name=RE4 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 510 0 0 {name=l43 sig_type=std_logic lab=env_div}
C {devices/lab_pin.sym} 740 570 0 0 {name=l44 sig_type=std_logic lab=e3}
T {30 kohm unit, 150 kohm string} 680 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 540 0 0 {name=RE5 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l45 sig_type=std_logic lab=e3}
C {devices/lab_pin.sym} 1060 570 0 0 {name=l46 sig_type=std_logic lab=vss}
T {30 kohm unit, 150 kohm string} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 540 0 0 {name=CE1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l47 sig_type=std_logic lab=env_in}
C {devices/lab_pin.sym} 1380 570 0 0 {name=l48 sig_type=std_logic lab=env_div}
T {0.86 pF, cancels the tap pole} 1320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 540 0 0 {name=CE2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l49 sig_type=std_logic lab=env_div}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1.2 pF, swamps input capacitance} 1640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 780 0 0 {name=RF1 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 750 0 0 {name=l51 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 100 810 0 0 {name=l52 sig_type=std_logic lab=f1}
T {30 kohm unit, 150 kohm string} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 780 0 0 {name=RF2 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l53 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 420 810 0 0 {name=l54 sig_type=std_logic lab=f2}
T {30 kohm unit, 150 kohm string} 360 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 740 780 0 0 {name=RF3 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 750 0 0 {name=l55 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 740 810 0 0 {name=l56 sig_type=std_logic lab=fb_div}
T {30 kohm unit, 150 kohm string} 680 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1060 780 0 0 {name=RF4 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l57 sig_type=std_logic lab=fb_div}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l58 sig_type=std_logic lab=f3}
T {30 kohm unit, 150 kohm string} 1000 830 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 780 0 0 {name=RF5 w=1e-6 l=115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l59 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1380 810 0 0 {name=l60 sig_type=std_logic lab=vss}
T {30 kohm unit, 150 kohm string} 1320 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 780 0 0 {name=CF1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 750 0 0 {name=l61 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l62 sig_type=std_logic lab=fb_div}
T {0.86 pF, cancels the tap pole} 1640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1020 0 0 {name=CF2 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 990 0 0 {name=l63 sig_type=std_logic lab=fb_div}
C {devices/lab_pin.sym} 100 1050 0 0 {name=l64 sig_type=std_logic lab=vss}
T {1.2 pF, swamps input capacitance} 40 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1020 0 0 {name=CB1 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l65 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l66 sig_type=std_logic lab=trap}
T {5.8 pF, returns through the trap strap} 360 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 1020 0 0 {name=CB2 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 990 0 0 {name=l67 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 740 1050 0 0 {name=l68 sig_type=std_logic lab=trap}
T {5.8 pF, returns through the trap strap} 680 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 1020 0 0 {name=CB3 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l69 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 1060 1050 0 0 {name=l70 sig_type=std_logic lab=vss}
T {5.8 pF, 23 pF in all, 20.8 at bcs} 1000 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 1020 0 0 {name=CB4 model=cap_cmim w=62e-6 l=62e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 990 0 0 {name=l71 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l72 sig_type=std_logic lab=vss}
T {5.8 pF, 23 pF in all, 20.8 at bcs} 1320 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1020 0 0 {name=MQ1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 990 0 0 {name=l73 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 1680 1020 0 1 {name=l74 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1720 1050 0 0 {name=l75 sig_type=std_logic lab=bleed_gate}
C {devices/lab_pin.sym} 1720 1020 0 0 {name=l76 sig_type=std_logic lab=vmod}
T {10 uA into the bleed mirror} 1640 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1260 0 0 {name=MQ2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 0 {name=l77 sig_type=std_logic lab=bleed_gate}
C {devices/lab_pin.sym} 80 1260 0 1 {name=l78 sig_type=std_logic lab=bleed_gate}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l80 sig_type=std_logic lab=vss}
T {bleed mirror, 10 uA} 40 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1260 0 0 {name=CQ model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l81 sig_type=std_logic lab=bleed_gate}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l82 sig_type=std_logic lab=vss}
T {2 pF, keeps vdrain off the bleed gate} 360 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1260 0 0 {name=MBL l=1u w=600u ng=300 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1230 0 0 {name=l83 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 720 1260 0 1 {name=l84 sig_type=std_logic lab=bleed_gate}
C {devices/lab_pin.sym} 760 1290 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1260 0 0 {name=l86 sig_type=std_logic lab=vss}
T {3 mA bleed, pass gm without PA load} 680 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 1260 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l87 sig_type=std_logic lab=vdrain}
C {devices/lab_pin.sym} 1060 1290 0 0 {name=l88 sig_type=std_logic lab=vss}
T {est. 200 fF, vdrain run to the PA feed} 1000 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1380 1260 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 1380 1230 0 0 {name=l89 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1380 1290 0 0 {name=l90 sig_type=std_logic lab=vss}
T {est. 100 fF, gate bus along MP} 1320 1310 0 0 0.2 0.2 {}
C {coil.sym} 1700 1260 0 0 {name=XLT l=0.55n}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l91 sig_type=std_logic lab=trap}
C {devices/lab_pin.sym} 1700 1290 0 0 {name=l92 sig_type=std_logic lab=vss}
T {0.55 nH strap at the feed return, series resonant with CB1 and CB2 at 1.95 GHz} 1640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MLT l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l93 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l94 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l95 sig_type=std_logic lab=vmod}
T {20 uA tail, equal to MR} 140 1590 0 0 0.2 0.2 {}
N 120 1630 120 1650 {lab=tail}
N 120 1650 120 1670 {lab=tail}
N 120 1650 160 1650 {lab=tail}
N 160 1650 320 1650 {lab=tail}
N 320 1650 320 1670 {lab=tail}
N 320 1650 360 1650 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1700 0 0 {name=MLS l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1700 0 1 {name=l96 sig_type=std_logic lab=sense}
N 120 1700 160 1700 {lab=tail}
N 160 1650 160 1700 {lab=tail}
T {wide pMOS pair for a low Vsg, inputs at vref/2} 140 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1700 0 0 {name=MLR l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1700 0 1 {name=l98 sig_type=std_logic lab=limit_ref}
N 320 1700 360 1700 {lab=tail}
N 360 1650 360 1700 {lab=tail}
N 120 1730 120 1750 {lab=dump}
N 120 1750 120 1770 {lab=dump}
N 80 1750 120 1750 {lab=dump}
N 80 1750 80 1800 {lab=dump}
N 320 1730 320 1750 {lab=trip}
N 320 1750 320 1770 {lab=trip}
N 280 1750 320 1750 {lab=trip}
N 280 1750 280 1800 {lab=trip}
N 320 1750 400 1750 {lab=trip}
C {devices/lab_pin.sym} 400 1750 0 1 {name=l100 sig_type=std_logic lab=trip}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1800 0 0 {name=MLD l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1800 0 0 {name=l102 sig_type=std_logic lab=vss}
T {diode as MLM so the pair's drains match, wide for a low Vgs at ss} 140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=MLM l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {unit of MB, a diode load so the limit node is the only slow one} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RV1 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l105 sig_type=std_logic lab=vref}
N 600 1630 600 1670 {lab=ref_mid}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RV2 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 1730 600 1750 {lab=limit_ref}
N 600 1750 600 1770 {lab=limit_ref}
N 600 1750 660 1750 {lab=limit_ref}
C {devices/lab_pin.sym} 660 1750 0 1 {name=l106 sig_type=std_logic lab=limit_ref}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RV3 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 1830 600 1870 {lab=ref_low}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RV4 w=1e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 1930 0 0 {name=l107 sig_type=std_logic lab=vss}
T {vref/2 from four 50 kohm units, 5 uA off vref} 640 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1700 0 0 {name=RSN w=20e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l108 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l109 sig_type=std_logic lab=vss}
T {0.9 kohm, vref/2 at a 66 mA limit (tt)} 840 1750 0 0 0.2 0.2 {}
