v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -70 0 0 {name=p1 lab=vdrain}
C {devices/opin.sym} 1560 -110 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} 480 -220 0 1 {name=p3 lab=vmod}
C {devices/iopin.sym} 0 280 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} 100 210 0 0 {name=p5 lab=clamp_lo}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {4k upper leg: tap = 0.95 vdrain in high range, 0.9 in low range; 25 uA drawn from vdrain at 1.0 V} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=R2 w=0.5e-6 l=69.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {36k lower leg; 3.6k source puts the tap pole above 100 MHz} 150 110 0 0 0.2 0.2 {}
N 0 -70 0 -30 {lab=vdrain}
N 0 30 0 60 {lab=tap}
N 0 60 0 90 {lab=tap}
N 0 150 0 180 {lab=lower}
C {sg13g2_pr/rppd.sym} 0 210 0 0 {name=R6 w=0.5e-6 l=72.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {38k: lifts the tap to 0.95 in high range, so vcas tracks over the upper half; in low range 0.95 let the forced-rest current overshoot past 80 mA at ff_cold} 230 250 0 0 0.2 0.2 {}
N 0 180 200 180 {lab=lower}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 210 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts R6 in low range; at most 0.55 V across it in high range} 230 200 0 0 0.2 0.2 {}
N 100 210 160 210 {lab=clamp_lo}
N 200 210 200 240 {lab=vss}
N 0 240 200 240 {lab=vss}
N 0 240 0 280 {lab=vss}
N 0 60 960 60 {lab=tap}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -160 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror reference, 90 uA at tt} 670 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l8 lab=vmod}
C {sg13g2_pr/rppd.sym} 560 -60 0 0 {name=R3 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {13k: reference current from vmod} 710 -70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l10 lab=vss}
N 480 -220 560 -220 {lab=vmod}
N 560 -220 1000 -220 {lab=vmod}
N 560 -220 560 -190 {lab=vmod}
N 1000 -220 1000 -190 {lab=vmod}
N 520 -160 500 -160 {lab=pbias}
N 500 -160 500 -110 {lab=pbias}
N 500 -110 560 -110 {lab=pbias}
N 560 -130 560 -110 {lab=pbias}
N 560 -110 560 -100 {lab=pbias}
N 560 -100 560 -90 {lab=pbias}
N 560 -100 940 -100 {lab=pbias}
N 940 -100 940 -160 {lab=pbias}
N 940 -160 960 -160 {lab=pbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -160 0 0 {name=M3 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x6 feed, 0.55 mA: slews vcas at 35 V/us and keeps the law straight up to vmod, where it goes to triode} 1110 -170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l14 lab=vmod}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 60 0 0 {name=M1 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {low-range follower in its own well, gate on the tap: vcas = 0.9 vdrain + 0.8 V above the floor; nothing flows into vdrain} 1110 50 0 0 0.2 0.2 {}
N 1000 -130 1000 -110 {lab=vcas}
N 1000 -110 1000 30 {lab=vcas}
N 1000 60 1020 60 {lab=vcas}
N 1020 60 1020 30 {lab=vcas}
N 1020 30 1000 30 {lab=vcas}
N 1000 -110 1300 -110 {lab=vcas}
N 1300 -110 1300 -90 {lab=vcas}
N 1300 -110 1460 -110 {lab=vcas}
N 1460 -110 1460 -90 {lab=vcas}
N 1460 -110 1560 -110 {lab=vcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 200 0 0 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor diode: the follower goes to triode near 1.1 V, so vcas keeps 0.5 V of overdrive at low envelope} 1110 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l26 lab=vss}
N 1000 90 1000 130 {lab=floor}
N 1000 130 1000 170 {lab=floor}
N 1000 130 940 130 {lab=floor}
N 940 130 940 200 {lab=floor}
N 940 200 960 200 {lab=floor}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R4 w=2e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {230, with M7 about 300 at ss_hot: floor at 1.15 V} 1150 290 0 0 0.2 0.2 {}
N 1000 330 1000 370 {lab=lo_sink}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 400 0 0 {name=M7 l=0.45u w=120u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
T {low-range path, on with clamp_lo; 75 ohm at ss_hot. hv, since its drain rises to vcas less a threshold while it is off} 1110 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 400 0 0 {name=l30 lab=clamp_lo}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l32 lab=vss}
T {Each range has its own follower and floor, and only one path conducts. The high-range follower has a resistor in its source, so vcas rides higher over the middle of the envelope, where the cascode's share of the on-resistance sets the Vout/Vdd spread and the AM/PM. A higher floor alone cost ACPR1 at ss_cold.} 630 520 0 0 0.2 0.2 {}
N 1000 230 1000 270 {lab=sink}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C1 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 -60 0 0 {name=C2 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
T {2 x 5.6 pF: cascode gate ripple 0.17 to 0.30 V pp at 1.95 GHz; four would halve it but cut the tracking bandwidth below 15 MHz} 1330 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l22 lab=vss}
N 1560 -110 1700 -110 {lab=vcas}
N 1700 -110 1700 -30 {lab=vcas}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R5 w=2e-6 l=0.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {140: vcas 40 to 70 mV up; a larger lift moves the slow corners away from the tt-trained predistorter table} 1830 -10 0 0 0.2 0.2 {}
N 1700 30 1700 60 {lab=hi_source}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 90 0 0 {name=M6 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high-range follower, as M1} 1830 80 0 0 0.2 0.2 {}
N 900 60 900 500 {lab=tap}
N 900 500 1620 500 {lab=tap}
N 1620 500 1620 90 {lab=tap}
N 1620 90 1660 90 {lab=tap}
N 1700 90 1720 90 {lab=hi_source}
N 1720 90 1720 60 {lab=hi_source}
N 1720 60 1700 60 {lab=hi_source}
N 1700 120 1700 150 {lab=hi_floor}
N 1700 150 1700 180 {lab=hi_floor}
N 1700 150 1640 150 {lab=hi_floor}
N 1640 150 1640 210 {lab=hi_floor}
N 1640 210 1660 210 {lab=hi_floor}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 210 0 0 {name=M8 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor diode, as M4} 1830 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 210 0 0 {name=l34 lab=vss}
N 1700 240 1700 270 {lab=hi_diode}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=R7 w=2e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300: floor near 1.2 V with R5} 1830 290 0 0 0.2 0.2 {}
N 1700 330 1700 370 {lab=hi_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 400 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high-range path, on with hi} 1830 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1700 400 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1700 430 0 0 {name=l36 lab=vss}
C {devices/iopin.sym} 1500 280 0 0 {name=p6 lab=vdd}
N 1500 280 1500 310 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 340 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 340 0 0 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 440 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hi: clamp_lo inverted} 1280 480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 440 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l39 lab=vss}
N 1500 370 1500 390 {lab=hi}
N 1500 390 1500 410 {lab=hi}
N 1500 390 1580 390 {lab=hi}
N 1580 390 1580 400 {lab=hi}
N 1580 400 1660 400 {lab=hi}
N 1460 340 1440 340 {lab=clamp_lo}
N 1440 340 1440 440 {lab=clamp_lo}
N 1440 440 1460 440 {lab=clamp_lo}
N 1440 390 1400 390 {lab=clamp_lo}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l40 lab=clamp_lo}
