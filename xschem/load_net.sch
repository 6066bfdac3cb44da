v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 60 0 0 {name=p1 lab=drain}
C {devices/iopin.sym} 0 -100 0 0 {name=p2 lab=vdrain}
C {devices/iopin.sym} 600 270 0 0 {name=p3 lab=rf_out}
C {devices/iopin.sym} -100 400 0 0 {name=p4 lab=vss}
C {coil.sym} 0 0 0 0 {name=XLf l=2.9n}
T {finite feed, 2.9 nH: best efficiency at ss_hot with the vdrain bypass in series} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 120 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
T {drain trace from the core to Lf and C0, 40 fF est.} -180 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=C0 model=cap_cmim w=46.9e-6 l=46.9e-6 m=1 spiceprefix=X}
T {3.3 pF: series arm of the high-pass match, sets X with Ls} 230 100 0 0 0.2 0.2 {}
C {coil.sym} 200 210 0 0 {name=XLs l=0.3n}
T {0.3 nH, resonator share only; the match supplies the series capacitance} 230 200 0 0 0.2 0.2 {}
C {coil.sym} 400 330 0 0 {name=XLo l=8.0n}
T {shunt coil: 50 ohm seen as 39.7 ohm + j20.2} 280 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 330 0 0 {name=C2 model=cparasitic C=30f spiceprefix=X}
T {output trace to the pad, 30 fF est.} 530 320 0 0 0.2 0.2 {}
N 0 -100 0 -30 {lab=vdrain}
N 0 30 0 60 {lab=drain}
N -100 60 0 60 {lab=drain}
N 0 60 100 60 {lab=drain}
N 100 60 200 60 {lab=drain}
N 100 60 100 90 {lab=drain}
N 200 60 200 90 {lab=drain}
N 200 150 200 180 {lab=mid}
C {devices/lab_pin.sym} 200 180 0 0 {name=l1 lab=mid}
N 200 240 200 270 {lab=rf_out}
N 200 270 400 270 {lab=rf_out}
N 400 270 500 270 {lab=rf_out}
N 500 270 600 270 {lab=rf_out}
N 400 270 400 300 {lab=rf_out}
N 500 270 500 300 {lab=rf_out}
C {devices/lab_pin.sym} 100 150 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 400 360 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 500 360 0 0 {name=l4 lab=vss}
