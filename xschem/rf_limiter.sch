v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=rf_in}
C {devices/opin.sym} -200 -370 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -340 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -310 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10e-6 l=1.65e-6 b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {50 ohm match, 6 mA rms at +3 dBm} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 sig_type=std_logic lab=gate}
T {150 fF against 20 fF of CS gate} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {CS gain 2.4 at 1.95 GHz at ss_cold} 460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=0.5e-6 l=10e-6 b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 30 0 0 {name=l10 sig_type=std_logic lab=drain}
T {5.3 kohm load, 120 uA at tt} 720 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R3 w=0.5e-6 l=38e-6 b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l12 sig_type=std_logic lab=gate}
T {20 kohm self-bias, 4x the load} 980 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l13 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l14 sig_type=std_logic lab=slice}
T {96 fF against 10 fF at the slicer} 1240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l15 sig_type=std_logic lab=sliced}
C {devices/lab_pin.sym} -20 240 0 0 {name=l16 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l18 sig_type=std_logic lab=vss}
T {slicer, self-biased at its trip} -60 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 270 0 1 {name=l19 sig_type=std_logic lab=sliced}
C {devices/lab_pin.sym} 240 240 0 0 {name=l20 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 280 210 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 240 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {slicer, self-biased at its trip} 200 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=R4 w=0.5e-6 l=38e-6 b=0 m=1 model=rppd body=vss spiceprefix=X}
C {devices/lab_pin.sym} 520 210 0 0 {name=l23 sig_type=std_logic lab=sliced}
C {devices/lab_pin.sym} 520 270 0 0 {name=l24 sig_type=std_logic lab=slice}
T {20 kohm, carries the offset current} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=M4 l=1.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l25 sig_type=std_logic lab=slice}
C {devices/lab_pin.sym} 760 240 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 210 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 240 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {2.5-6 uA into R4: slice 51-125 mV above sliced at rest} 720 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=l29 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l30 sig_type=std_logic lab=sliced}
C {devices/lab_pin.sym} 1060 270 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 240 0 1 {name=l32 sig_type=std_logic lab=vss}
T {p/n 2 against 1.5: trip above the slicer} 980 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 240 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l33 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l34 sig_type=std_logic lab=sliced}
C {devices/lab_pin.sym} 1320 210 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 240 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {p/n 2 against 1.5: trip above the slicer} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 480 0 0 {name=l38 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 20 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {five NAND inputs and the wire} -60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 510 0 1 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 480 0 0 {name=l42 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 280 450 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {five NAND inputs and the wire} 200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 480 0 0 {name=C3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 510 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire to four drivers, 300 um} 460 540 0 0 0.2 0.2 {}
