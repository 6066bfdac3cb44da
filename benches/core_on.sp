core_on: switch core alone, every segment on, 50 mA forced into the drain
.param vcas_level=1.6 i_drain=50m

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/switch_core.spice

* final stages driven high by their inputs held low
Xcore pre pre pre pre pre drain x g0 g1 g2 g3 vcas vddc 0 switch_core
Vpre pre 0 0
Vddc vddc 0 {vdd}

* cascode gate near its level at 1.0 V drain supply
Vcas vcas 0 {vcas_level}

* into the drain
Idrain 0 drain {i_drain}

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let drain_on_v = v(drain)
let x_on_v = v(x)
let gate_on_v = v(g1)
echo "drain_on_v = $&drain_on_v"
echo "x_on_v = $&x_on_v"
echo "gate_on_v = $&gate_on_v"
.endc
.end
