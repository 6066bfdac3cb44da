v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 340 360 0 0 {name=p1 lab=pre0a}
C {devices/ipin.sym} 340 620 0 0 {name=p2 lab=pre0b}
C {devices/ipin.sym} 740 360 0 0 {name=p3 lab=pre1}
C {devices/ipin.sym} 1140 360 0 0 {name=p4 lab=pre2}
C {devices/ipin.sym} 1540 360 0 0 {name=p5 lab=pre3}
C {devices/iopin.sym} 2100 -60 0 0 {name=p6 lab=drain}
C {devices/iopin.sym} 1900 60 0 0 {name=p7 lab=x}
C {devices/opin.sym} 540 120 0 0 {name=p8 lab=gate0}
C {devices/opin.sym} 940 120 0 0 {name=p9 lab=gate1}
C {devices/opin.sym} 1340 120 0 0 {name=p10 lab=gate2}
C {devices/opin.sym} 1740 120 0 0 {name=p11 lab=gate3}
C {devices/ipin.sym} 480 -20 0 0 {name=p12 lab=vcas}
C {devices/iopin.sym} 340 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} 340 -120 0 0 {name=p14 lab=vss}
T {SEGMENT 0, LOW AND HIGH RANGE} 480 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M10 l=0.45u w=380u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cascode, a quarter of the strap: carries the 65 mA peak at ss_hot with 0.25 V Vds} 640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M20 l=0.13u w=300u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
T {300 um on two final stages: best low-range Pout over drain plus driver power} 640 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M30 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, rise 90 ps into 150 um at tt} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 420 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fall 55 ps into 150 um at tt} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 560 0 0 {name=M32 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 680 0 0 {name=M33 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second final stage on segment 0, same sizes} 460 720 0 0 0.2 0.2 {}
T {SEGMENTS 1 TO 3, HIGH RANGE ONLY} 880 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M11 l=0.45u w=380u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 120 0 0 {name=M21 l=0.13u w=140u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
T {140 um: one final stage each, same load per stage as segment 0} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 300 0 0 {name=M34 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 420 0 0 {name=M35 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M12 l=0.45u w=380u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=M22 l=0.13u w=140u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 300 0 0 {name=M36 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 420 0 0 {name=M37 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M13 l=0.45u w=380u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=M23 l=0.13u w=140u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 300 0 0 {name=M38 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 420 0 0 {name=M39 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {SHUNT CAPACITOR ON THE DRAIN BUS} 1960 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=26.7e-6 l=26.7e-6 m=1 spiceprefix=X}
T {1.07 pF: completes C1 with the cascode drains and the strap, tuned on pa_switch} 2030 20 0 0 0.2 0.2 {}
N 620 -30 620 -60 {lab=drain}
N 1020 -30 1020 -60 {lab=drain}
N 1420 -30 1420 -60 {lab=drain}
N 1820 -30 1820 -60 {lab=drain}
N 620 -60 1020 -60 {lab=drain}
N 1020 -60 1420 -60 {lab=drain}
N 1420 -60 1820 -60 {lab=drain}
N 1820 -60 2000 -60 {lab=drain}
N 2000 -60 2000 -30 {lab=drain}
N 2000 -60 2100 -60 {lab=drain}
N 580 0 560 0 {lab=vcas}
N 560 0 560 -20 {lab=vcas}
N 980 0 960 0 {lab=vcas}
N 960 0 960 -20 {lab=vcas}
N 1380 0 1360 0 {lab=vcas}
N 1360 0 1360 -20 {lab=vcas}
N 1780 0 1760 0 {lab=vcas}
N 1760 0 1760 -20 {lab=vcas}
N 480 -20 560 -20 {lab=vcas}
N 560 -20 960 -20 {lab=vcas}
N 960 -20 1360 -20 {lab=vcas}
N 1360 -20 1760 -20 {lab=vcas}
N 620 30 620 60 {lab=x}
N 620 60 620 90 {lab=x}
N 1020 30 1020 60 {lab=x}
N 1020 60 1020 90 {lab=x}
N 1420 30 1420 60 {lab=x}
N 1420 60 1420 90 {lab=x}
N 1820 30 1820 60 {lab=x}
N 1820 60 1820 90 {lab=x}
N 620 60 1020 60 {lab=x}
N 1020 60 1420 60 {lab=x}
N 1420 60 1820 60 {lab=x}
N 1820 60 1900 60 {lab=x}
N 500 120 540 120 {lab=gate0}
N 540 120 580 120 {lab=gate0}
N 900 120 940 120 {lab=gate1}
N 940 120 980 120 {lab=gate1}
N 1300 120 1340 120 {lab=gate2}
N 1340 120 1380 120 {lab=gate2}
N 1700 120 1740 120 {lab=gate3}
N 1740 120 1780 120 {lab=gate3}
N 500 120 500 360 {lab=gate0}
N 500 360 500 620 {lab=gate0}
N 900 120 900 360 {lab=gate1}
N 1300 120 1300 360 {lab=gate2}
N 1700 120 1700 360 {lab=gate3}
N 440 330 440 360 {lab=gate0}
N 440 360 440 390 {lab=gate0}
N 440 360 500 360 {lab=gate0}
N 440 590 440 620 {lab=gate0}
N 440 620 440 650 {lab=gate0}
N 440 620 500 620 {lab=gate0}
N 840 330 840 360 {lab=gate1}
N 840 360 840 390 {lab=gate1}
N 840 360 900 360 {lab=gate1}
N 1240 330 1240 360 {lab=gate2}
N 1240 360 1240 390 {lab=gate2}
N 1240 360 1300 360 {lab=gate2}
N 1640 330 1640 360 {lab=gate3}
N 1640 360 1640 390 {lab=gate3}
N 1640 360 1700 360 {lab=gate3}
N 340 360 380 360 {lab=pre0a}
N 380 300 380 360 {lab=pre0a}
N 380 360 380 420 {lab=pre0a}
N 380 300 400 300 {lab=pre0a}
N 380 420 400 420 {lab=pre0a}
N 340 620 380 620 {lab=pre0b}
N 380 560 380 620 {lab=pre0b}
N 380 620 380 680 {lab=pre0b}
N 380 560 400 560 {lab=pre0b}
N 380 680 400 680 {lab=pre0b}
N 740 360 780 360 {lab=pre1}
N 780 300 780 360 {lab=pre1}
N 780 360 780 420 {lab=pre1}
N 780 300 800 300 {lab=pre1}
N 780 420 800 420 {lab=pre1}
N 1140 360 1180 360 {lab=pre2}
N 1180 300 1180 360 {lab=pre2}
N 1180 360 1180 420 {lab=pre2}
N 1180 300 1200 300 {lab=pre2}
N 1180 420 1200 420 {lab=pre2}
N 1540 360 1580 360 {lab=pre3}
N 1580 300 1580 360 {lab=pre3}
N 1580 360 1580 420 {lab=pre3}
N 1580 300 1600 300 {lab=pre3}
N 1580 420 1600 420 {lab=pre3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 440 270 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 440 300 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 440 420 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 440 450 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 440 530 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 440 560 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 440 680 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 440 710 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 840 270 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 840 300 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 840 420 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 840 450 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1240 420 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1240 450 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1640 270 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1640 300 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1640 420 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1640 450 0 1 {name=l33 lab=vss}
