v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -100 240 0 0 {name=p2 lab=en}
C {devices/opin.sym} 760 60 0 0 {name=p3 lab=out_b}
C {devices/iopin.sym} -100 -120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -100 340 0 0 {name=p5 lab=vss}
T {NAND2 on the carrier and seg_en} -40 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small load on the limiter} -40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static enable} 180 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=M1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small load on the limiter} 40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static enable} 40 230 0 0 0.2 0.2 {}
N -100 0 -60 0 {lab=in}
N -60 0 -20 0 {lab=in}
N -60 0 -60 120 {lab=in}
N -60 120 -20 120 {lab=in}
N -100 240 -20 240 {lab=en}
N 140 0 120 0 {lab=en}
C {devices/lab_pin.sym} 120 0 0 0 {name=l1 lab=en}
N 20 30 20 60 {lab=nand}
N 20 60 20 90 {lab=nand}
N 180 30 180 60 {lab=nand}
N 20 60 180 60 {lab=nand}
N 20 150 20 210 {lab=stack}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 lab=vss}
T {first inverter, taper 3} 360 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong p: duty up 2.5% at tt} 420 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak n: duty up 2.5% at tt} 440 110 0 0 0.2 0.2 {}
N 180 60 340 60 {lab=nand}
N 340 0 340 60 {lab=nand}
N 340 60 340 120 {lab=nand}
N 340 0 380 0 {lab=nand}
N 340 120 380 120 {lab=nand}
N 420 30 420 60 {lab=first}
N 420 60 420 90 {lab=first}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 120 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 150 0 1 {name=l12 lab=vss}
T {pre-driver, taper 3 into the final stage in switch_core} 560 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {duty held at 53.5% at ss_cold} 620 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M7 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong n: duty held at 53.5% at ss_cold} 640 110 0 0 0.2 0.2 {}
N 420 60 540 60 {lab=first}
N 540 0 540 60 {lab=first}
N 540 60 540 120 {lab=first}
N 540 0 580 0 {lab=first}
N 540 120 580 120 {lab=first}
N 620 30 620 60 {lab=out_b}
N 620 60 620 90 {lab=out_b}
N 620 60 700 60 {lab=out_b}
N 700 60 760 60 {lab=out_b}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 120 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 120 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
N 700 60 700 90 {lab=out_b}
C {devices/lab_pin.sym} 700 150 0 0 {name=l17 lab=vss}
T {run to the final stage in the core, 10 fF est.} 720 130 0 0 0.2 0.2 {}
