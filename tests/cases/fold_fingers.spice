* fold test: four fingers of one device, one turned round, one with other junctions, and a capacitor
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.45u pre_layout=0
X1 s g d b sg13_hv_nmos ad=0.5p pd=3u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X2 d g s b sg13_hv_nmos ad=0.95p pd=5.38u as=0.5p ps=3u w=5u l=0.45u pre_layout=0
X3 d g s b sg13_hv_nmos ad=1.7p pd=10.68u as=0.5p ps=3u w=5u l=0.45u pre_layout=0
X4 d b cap_cmim l=26.7u w=26.7u
Cw0 d s 1.5e-15
.ends cell
