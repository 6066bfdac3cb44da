pa_cas_bias: cascode gate law, tracking and no-carrier current into vdrain
.param vdr=0.5 low=1

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/switch_core.spice
.include ../build/netlist/cas_bias.spice
.include ../build/netlist/load_net.spice

* PA WITH NO CARRIER
Xcore pre pre pre pre pre drain x g0 g1 g2 g3 vcas vddc 0 switch_core
Xload drain vdrain rf_out 0 load_net
Rload rf_out 0 50
* final stages held low by their pre-driver inputs at vdd
Vddc vddc 0 {vdd}
Rpre vddc pre 1k

* CASCODE BIAS
* The ammeter reads the current that cas_bias returns into vdrain.
Xcas sense vcas vmod 0 range_lo vddc cas_bias
Vsense vdrain sense 0
* low-range law; pa_switch covers the high-range tap
Vrange range_lo 0 {vdd*low}

* SUPPLIES
Vdrain vdrain 0 dc {vdr} ac 1 pwl(0 0.2 100n 0.2 105n 1.0 300n 1.0 305n 0.2 500n 0.2)
Vmod vmod 0 {vmod}

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vcas) v(vdrain) i(vsense) i(vmod)

* LAW AND RETURN CURRENT
foreach level 0.1 0.2 0.5 1.0
  alterparam vdr=$level
  reset
  op
  let law = v(vcas)
  let back = -1e6*i(vsense)
  let supply = -1e6*i(vmod)
  set vcas$level = "$&law"
  set back$level = "$&back"
  set supply$level = "$&supply"
end
let vcas_0p1_v = $vcas0.1
let vcas_0p2_v = $vcas0.2
let vcas_0p5_v = $vcas0.5
let vcas_1p0_v = $vcas1.0
let into_vdrain_0p1_ua = $back0.1
let into_vdrain_1p0_ua = $back1.0
let vmod_current_0p1_ua = $supply0.1
let vmod_current_1p0_ua = $supply1.0
print vcas_0p1_v vcas_0p2_v vcas_0p5_v vcas_1p0_v
print into_vdrain_0p1_ua into_vdrain_1p0_ua vmod_current_0p1_ua vmod_current_1p0_ua

* SMALL-SIGNAL TRACKING
foreach level 0.5 0.8
  alterparam vdr=$level
  reset
  ac dec 40 100k 1g
  let gain = vdb(vcas)
  meas ac flat find gain at=100k
  let corner_db = flat - 3
  meas ac corner when gain=corner_db fall=1
  let bandwidth = corner/1e6
  let slope = 10^(flat/20)
  set bw$level = "$&bandwidth"
  set slope$level = "$&slope"
end
let track_bw_0p5_mhz = $bw0.5
let track_bw_0p8_mhz = $bw0.8
let slope_0p5 = $slope0.5
let slope_0p8 = $slope0.8
print track_bw_0p5_mhz track_bw_0p8_mhz slope_0p5 slope_0p8

* ENVELOPE STEP 0.2 V TO 1.0 V AND BACK
alterparam vdr=0.2
reset
tran 0.2n 500n
meas tran vcas_low find v(vcas) at=95n
meas tran vcas_high find v(vcas) at=295n
let rise_target = vcas_low + 0.9*(vcas_high - vcas_low)
let fall_target = vcas_high - 0.9*(vcas_high - vcas_low)
meas tran rise_at when v(vcas)=rise_target rise=1
meas tran fall_at when v(vcas)=fall_target fall=1
let vcas_rise_ns = (rise_at - 100n)/1n
let vcas_fall_ns = (fall_at - 300n)/1n
print vcas_rise_ns vcas_fall_ns
rusage time
.endc
.end
