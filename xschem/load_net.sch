v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=drain}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vdrain}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=rf_out}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vss}
C {coil.sym} 0 0 0 0 {name=XLf l=2.9n}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdrain}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=drain}
T {finite feed, 2.9 nH: best efficiency at ss_hot with the vdrain bypass in series} 30 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C0 model=cap_cmim w=46.9e-6 l=46.9e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=drain}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=mid}
T {3.3 pF: series arm of the high-pass match, sets X with Ls} 230 -10 0 0 0.2 0.2 {}
C {coil.sym} 400 0 0 0 {name=XLs l=0.3n}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=rf_out}
T {0.3 nH, resonator share only; the match supplies the series capacitance} 430 -10 0 0 0.2 0.2 {}
C {coil.sym} 600 0 0 0 {name=XLo l=8.0n}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=rf_out}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {shunt coil: 50 ohm seen as 39.7 ohm + j20.2} 630 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 lab=drain}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {drain trace from the core to Lf and C0, 40 fF est.} 830 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l11 lab=rf_out}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l12 lab=vss}
T {output trace to the pad, 30 fF est.} 1030 -10 0 0 0.2 0.2 {}
