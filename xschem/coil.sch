v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ind.sym} 0 0 0 0 {name=L1 value=\{l\} m=1}
C {devices/res.sym} 0 100 0 0 {name=R1 value=\{2*3.14159265*1.95e9*l/15\} m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} 0 70 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 0 130 0 0 {name=l4 lab=b}
C {devices/iopin.sym} -100 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -100 -180 0 0 {name=p2 lab=b}
T {lumped coil, Q = 15 at 1.95 GHz; the same series R at DC} 40 40 0 0 0.2 0.2 {}
