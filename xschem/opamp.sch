v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 440 -180 0 0 {name=p1 lab=vset}
C {devices/ipin.sym} 120 -180 0 0 {name=p2 lab=vfb}
C {devices/opin.sym} 1380 -140 0 0 {name=p3 lab=gate}
C {devices/ipin.sym} 620 -300 0 0 {name=p4 lab=vdrain}
C {devices/ipin.sym} 280 -320 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} 1200 20 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} 100 -400 0 1 {name=p7 lab=vmod}
C {devices/iopin.sym} 100 200 0 1 {name=p8 lab=vss}
N 100 -400 380 -400 {lab=vmod}
N 380 -400 1020 -400 {lab=vmod}
N 1020 -400 1300 -400 {lab=vmod}
N 100 200 220 200 {lab=vss}
N 220 200 540 200 {lab=vss}
N 540 200 680 200 {lab=vss}
N 680 200 1020 200 {lab=vss}
N 1020 200 1300 200 {lab=vss}
N 280 -320 340 -320 {lab=pbias}
N 380 -290 380 -240 {lab=net1}
N 220 -240 220 -210 {lab=net1}
N 220 -240 380 -240 {lab=net1}
N 380 -240 540 -240 {lab=net1}
N 540 -240 540 -210 {lab=net1}
N 120 -180 180 -180 {lab=vfb}
N 440 -180 500 -180 {lab=vset}
N 220 -150 220 -60 {lab=net2}
N 220 -60 220 -10 {lab=net2}
N 220 -60 300 -60 {lab=net2}
N 300 -60 300 20 {lab=net2}
N 260 20 300 20 {lab=net2}
N 300 20 500 20 {lab=net2}
N 540 -150 540 -60 {lab=stage1}
N 540 -60 540 -10 {lab=stage1}
N 540 -60 680 -60 {lab=stage1}
N 680 -60 960 -60 {lab=stage1}
N 960 -60 960 20 {lab=stage1}
N 960 20 980 20 {lab=stage1}
N 620 -300 680 -300 {lab=vdrain}
N 680 -300 680 -230 {lab=vdrain}
N 680 -170 680 -140 {lab=net3}
N 680 -80 680 -60 {lab=stage1}
N 680 -60 680 -30 {lab=stage1}
N 680 30 680 70 {lab=net4}
N 680 130 680 200 {lab=vss}
N 1020 -290 1020 -240 {lab=net5}
N 1020 -240 1020 -10 {lab=net5}
N 1020 -240 1100 -240 {lab=net5}
N 1100 -320 1100 -240 {lab=net5}
N 1060 -320 1100 -320 {lab=net5}
N 1100 -320 1260 -320 {lab=net5}
N 1300 -290 1300 -140 {lab=gate}
N 1300 -140 1300 -10 {lab=gate}
N 1300 -140 1380 -140 {lab=gate}
N 1200 20 1260 20 {lab=nbias}
N 380 -400 380 -350 {lab=vmod}
N 380 -350 380 -320 {lab=vmod}
N 220 50 220 200 {lab=vss}
N 220 20 220 50 {lab=vss}
N 540 50 540 200 {lab=vss}
N 540 20 540 50 {lab=vss}
N 1020 50 1020 200 {lab=vss}
N 1020 20 1020 50 {lab=vss}
N 1020 -400 1020 -350 {lab=vmod}
N 1020 -350 1020 -320 {lab=vmod}
N 1300 -400 1300 -350 {lab=vmod}
N 1300 -350 1300 -320 {lab=vmod}
N 1300 50 1300 200 {lab=vss}
N 1300 20 1300 50 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 -320 0 0 {name=MT l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {80 uA tail, 8 units} 450 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=M1 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm 0.4 mS at 40 uA, 4x area for offset} -30 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -180 0 0 {name=M2 l=1u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gm 0.4 mS at 40 uA, 4x area for offset} 330 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 20 0 1 {name=M3 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V, 4x area for offset} -10 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 20 0 0 {name=M4 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V, 4x area for offset} 340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 20 0 0 {name=M6 l=1u w=48u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {120 uA at M3 density, 18 MHz bw at ss_hot 0.1 V} 750 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -320 0 1 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode, fold pole above 1 GHz} 780 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -320 0 0 {name=M8 l=0.5u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x3 mirror, 360 uA} 1370 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 20 0 0 {name=M9 l=1u w=72u ng=36 m=1 model=sg13_hv_nmos spiceprefix=X}
T {360 uA sink, matches M8} 1370 5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -200 0 0 {name=CM1 model=cap_cmim w=24e-6 l=24e-6 m=1 spiceprefix=X}
T {outer Miller, crossover 20 to 35 MHz} 800 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 -110 0 0 {name=RZ w=2e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 kohm nulling resistor} 800 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RL w=2e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kohm, lag zero near 3 MHz} 800 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 100 0 0 {name=CL model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
T {5.6 pF, damps the no-load inner loop} 780 80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l1 sig_type=std_logic lab=stage1}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l2 sig_type=std_logic lab=vmod}
C {devices/lab_pin.sym} 540 -180 0 1 {name=l3 sig_type=std_logic lab=vmod}
