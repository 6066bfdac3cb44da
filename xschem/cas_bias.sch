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
T {follower in its own well, gate on the tap: vcas = 0.95 vdrain + 0.8 V above the floor (0.9 in low range); nothing flows into vdrain} 1110 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=R4 w=2e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300: lifts the floor to 1.15 V in both ranges} 1150 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l28 lab=vss}
T {One floor serves both ranges: a higher floor in high range held vcas flat from 0.5 to 0.65 V and steepened the phase there.} 630 470 0 0 0.2 0.2 {}
N 1000 230 1000 270 {lab=sink}
C {sg13g2_pr/cap_cmim.sym} 1300 -60 0 0 {name=C1 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 -60 0 0 {name=C2 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
T {2 x 5.6 pF: cascode gate ripple 0.17 to 0.30 V pp at 1.95 GHz; four would halve it but cut the tracking bandwidth below 15 MHz} 1330 -20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l22 lab=vss}
