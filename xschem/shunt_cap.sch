v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=drain}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=26.7e-6 l=26.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=drain}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {1.07 pF: completes C1 with the cascode drains and the strap, tuned on pa_switch} 30 -10 0 0 0.2 0.2 {}
