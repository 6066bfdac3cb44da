v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -370 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 -340 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small load on the limiter} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=stack}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static enable} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 1 {name=l9 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {small load on the limiter} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l13 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {static enable} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {taper 3, weak n: duty up 2.5% at tt} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l21 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {taper 3, strong p: duty up 2.5% at tt} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M7 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l25 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 20 270 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l28 sig_type=std_logic lab=vss}
T {taper 3, strong n: duty held at 53.5% at ss_cold} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l29 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 280 210 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 240 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {taper 3: duty held at 53.5% at ss_cold} 200 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=M9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 240 0 0 {name=l34 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 540 270 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 1 {name=l36 sig_type=std_logic lab=vss}
T {fall 55 ps into 150 um at tt, own load 0.4 mW} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=M10 l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 240 0 0 {name=l38 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 800 210 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 240 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {weak pull-up, rise 90 ps into 150 um at tt} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 240 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wide gate strap, 150 um} 980 300 0 0 0.2 0.2 {}
