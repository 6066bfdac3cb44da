v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=drain}
C {devices/ipin.sym} -200 -170 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=x}
C {devices/ipin.sym} -200 -110 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -20 0 0 {name=M2 l=0.45u w=380u ng=76 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -50 0 0 {name=l1 lab=drain}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l2 lab=vcas}
C {devices/lab_pin.sym} 120 10 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 120 -20 0 0 {name=l4 lab=vss}
T {cascode, a quarter of the 1520 um strap: static gate carries the 65 mA peak at ss_hot with 0.25 V Vds} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M1 l=0.13u w=300u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 80 100 0 0 {name=l6 lab=gate}
C {devices/lab_pin.sym} 120 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 100 0 0 {name=l8 lab=vss}
T {lv switch, 300 um on two drivers: best low-range Pout over drain plus driver power at tt} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 -20 0 0 {name=C1 model=cparasitic C=25f spiceprefix=X}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l9 lab=drain}
C {devices/lab_pin.sym} 400 10 0 0 {name=l10 lab=vss}
T {drain bus over the cascode fingers, 25 fF est.} 430 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 400 130 0 0 {name=l12 lab=vss}
T {strap between segments, 15 fF est.} 430 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 220 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 400 190 0 0 {name=l13 lab=gate}
C {devices/lab_pin.sym} 400 250 0 0 {name=l14 lab=vss}
T {gate feed from two final drivers, 30 fF est.} 430 210 0 0 0.2 0.2 {}
