v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=vdrain}
C {devices/opin.sym} -200 -170 0 0 {name=p2 lab=vcas}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vmod}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vss}
C {devices/ipin.sym} -200 -80 0 0 {name=p5 lab=clamp_lo}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 w=0.5e-6 l=7.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=vdrain}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=tap}
T {4k upper leg: tap = 0.9 vdrain, 25 uA drawn from vdrain at 1.0 V} 30 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R2 w=0.5e-6 l=69.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l3 lab=tap}
C {devices/lab_pin.sym} 0 90 0 0 {name=l4 lab=vss}
T {36k lower leg; 3.6k source puts the tap pole above 100 MHz} 30 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -160 0 0 {name=M2 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l5 lab=vmod}
C {devices/lab_pin.sym} 260 -160 0 0 {name=l6 lab=pbias}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l8 lab=vmod}
T {mirror reference, 90 uA at tt} 330 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=R3 w=0.5e-6 l=25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=vss}
T {13k: reference current from vmod} 330 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -160 0 0 {name=M3 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 -190 0 0 {name=l11 lab=vmod}
C {devices/lab_pin.sym} 560 -160 0 0 {name=l12 lab=pbias}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l14 lab=vmod}
T {x6 feed, 0.55 mA: slews vcas at 35 V/us and keeps the law straight up to vmod, where it goes to triode} 630 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 60 0 0 {name=M1 l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 600 30 0 0 {name=l15 lab=vcas}
C {devices/lab_pin.sym} 560 60 0 0 {name=l16 lab=tap}
C {devices/lab_pin.sym} 600 90 0 0 {name=l17 lab=floor}
C {devices/lab_pin.sym} 600 60 0 0 {name=l18 lab=vcas}
T {follower in its own well, gate on the tap: vcas = 0.9 vdrain + 0.8 V above the floor; nothing flows into vdrain} 630 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 200 0 0 {name=M4 l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l23 lab=floor}
C {devices/lab_pin.sym} 560 200 0 0 {name=l24 lab=floor}
C {devices/lab_pin.sym} 600 230 0 0 {name=l25 lab=sink}
C {devices/lab_pin.sym} 600 200 0 0 {name=l26 lab=vss}
T {floor diode: the follower goes to triode near 1.1 V, so vcas keeps 0.5 V of overdrive at low envelope} 630 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R4 w=2e-6 l=2.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l27 lab=sink}
T {300: lifts the floor to 1.15 V} 630 290 0 0 0.2 0.2 {}
N 600 330 600 390 {lab=raise}
C {sg13g2_pr/rppd.sym} 600 420 0 0 {name=R5 w=2e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1k: floor near 1.47 V in high range, for AM/PM and Vout/Vdd spread} 630 410 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600 450 0 0 {name=l28 lab=vss}
N 600 390 780 390 {lab=raise}
N 600 450 780 450 {lab=vss}
N 780 420 780 450 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 420 0 0 {name=MS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 420 0 0 {name=l29 lab=clamp_lo}
T {shorts R5 in low range; vdd logic is enough, since raise stays below 0.6 V} 810 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=vcas}
C {devices/lab_pin.sym} 900 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C2 model=cap_cmim w=61e-6 l=61e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=vcas}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=vss}
T {2 x 5.6 pF: cascode gate ripple 0.17 to 0.30 V pp at 1.95 GHz; four would halve it but cut the tracking bandwidth below 15 MHz} 930 40 0 0 0.2 0.2 {}
