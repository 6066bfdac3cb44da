pa_switch: switch core, cas_bias and load_net at 1.95 GHz
.param vdr=1.0 upper=1 period={1/1.95e9} edge=40p

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../build/netlist/switch_core.spice
.include ../build/netlist/cas_bias.spice
.include ../build/netlist/load_net.spice

* SWITCH CORE
Xcore p0 p0 p13 p13 p13 dsw x g0 g1 g2 g3 vcas vddc 0 switch_core
Vsw drain dsw 0 $ current into the core
Xcas vdrain vcas vmod 0 range_lo vddc cas_bias

* LOAD NETWORK AND 50 OHM LOAD
Xload drain feed rf_out 0 load_net
Vfeed vdrain feed 0 $ feed-coil current
Rload rf_out 0 50

* SUPPLIES
Vdrain vdrain 0 {vdr}
* 20 pF bypass of the envelope amplifier
XCbyp1 vdrain 0 cap_cmim w=67e-6 l=67e-6 m=1
XCbyp2 vdrain 0 cap_cmim w=67e-6 l=67e-6 m=1
XCbyp3 vdrain 0 cap_cmim w=67e-6 l=67e-6 m=1
Vmod vmod 0 {vmod}

* GATE DRIVE
* The pre-drivers are stood in for by 40 ps edges, inverted, into the final stages.
* Segments 1 to 3 are held off in low range (upper=0).
Vddc vddc 0 {vdd}
Vclk p0 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
Vrange range_lo 0 {vdd*(1-upper)}
Vclk13 p13 0 pulse({vdd} {vdd*(1-upper)} 0 {edge} {edge} {period/2-edge} {period})

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rf_out) v(drain) v(x) v(vcas) v(vdrain) v(g0) v(g1) v(p0) v(p13) i(vsw) i(vfeed) i(vdrain) v(vddc) i(vddc)

let period = 1/1.95e9
let w = 2*pi*1.95e9
define cosine(v, t, n) 2*mean(v*cos(n*w*t))
define sine(v, t, n) 2*mean(v*sin(n*w*t))
define amplitude(v, t, n) sqrt(cosine(v, t, n)^2 + sine(v, t, n)^2)

* HIGH RANGE, 1.0 V
tran 1p 41.02564n 0 2p
linearize v(rf_out) v(drain) v(x) v(vcas) v(vdrain) v(g0) v(g1) v(p0) v(p13) i(vsw) i(vfeed) i(vdrain) v(vddc) i(vddc)
let step = time[1] - time[0]
let first = floor(60*period/step + 0.5)
let last = floor(80*period/step + 0.5) - 1
let t = time[first,last]
let vout = v(rf_out)[first,last]
let vsupply = mean(v(vdrain)[first,last])
let a1 = amplitude(vout, t, 1)
let pout = a1^2/100
let pdrain = mean(v(vdrain)[first,last]*i(vfeed)[first,last])
let pout_dbm = 10*log10(pout/1m)
let drain_eff_pct = 100*pout/pdrain
let harm2_dbc = 20*log10(amplitude(vout, t, 2)/a1)
let harm3_dbc = 20*log10(amplitude(vout, t, 3)/a1)
let drain_peak_v = vecmax(v(drain)[first,last])
let switch_peak_ma = 1000*vecmax(i(vsw)[first,last])
let feed_min_ma = 1000*vecmin(i(vfeed)[first,last])
let pa_rdc_ohm = vsupply/mean(-i(vdrain)[first,last])
* on phase from the gate of segment 1, which lags the drive by the final stage
let search_from = 79*period
meas tran gate_rise when v(g1)=0.6 rise=1 td=$&search_from
let turn_on = floor(gate_rise/step + 0.5)
let drain_turn_on_v = v(drain)[turn_on]
let on_first = floor((gate_rise + 0.1*period)/step + 0.5)
let on_last = floor((gate_rise + 0.35*period)/step + 0.5)
let hv_vds_on_v = vecmax(v(drain)[on_first,on_last] - v(x)[on_first,on_last])
let hv_vds_max_v = vecmax(v(drain)[first,last] - v(x)[first,last])
let hv_vgd_max_v = vecmax(abs(v(drain)[first,last] - v(vcas)[first,last]))
let hv_vgs_max_v = vecmax(abs(v(vcas)[first,last] - v(x)[first,last]))
let lv_vds_max_v = vecmax(v(x)[first,last])
let lv_vgs_max_v = vecmax(v(g0)[first,last])
let lv_vgs_upper_max_v = vecmax(v(g1)[first,last])
let vcas_mean_v = mean(v(vcas)[first,last])
let vcas_ripple_v = vecmax(v(vcas)[first,last]) - vecmin(v(vcas)[first,last])
let gate_drive_mw = -1000*mean(v(vddc)[first,last]*i(vddc)[first,last])
let vout_vdd_1p0 = a1/vsupply
let phase_1p0_deg = 180/pi*cph(-(cosine(vout, t, 1) - j(sine(vout, t, 1))))
print pout_dbm drain_eff_pct drain_peak_v switch_peak_ma hv_vds_on_v
print hv_vds_max_v hv_vgd_max_v hv_vgs_max_v lv_vds_max_v lv_vgs_max_v lv_vgs_upper_max_v
print harm2_dbc harm3_dbc pa_rdc_ohm drain_turn_on_v feed_min_ma vcas_mean_v vcas_ripple_v gate_drive_mw
print vout_vdd_1p0 phase_1p0_deg
set k1p0 = "$&vout_vdd_1p0"
set p1p0 = "$&phase_1p0_deg"

* LOW RANGE, SEGMENT 0 AT 0.5 V
alterparam vdr=0.5
alterparam upper=0
reset
tran 1p 41.02564n 0 2p
linearize v(rf_out) v(drain) v(vdrain) v(p0) v(p13) i(vsw) i(vfeed) v(vddc) i(vddc)
let step = time[1] - time[0]
let first = floor(60*period/step + 0.5)
let last = floor(80*period/step + 0.5) - 1
let t = time[first,last]
let vout = v(rf_out)[first,last]
let pout = amplitude(vout, t, 1)^2/100
let pdrain = mean(v(vdrain)[first,last]*i(vfeed)[first,last])
let pgate = -mean(v(vddc)[first,last]*i(vddc)[first,last])
let lr_pout_dbm = 10*log10(pout/1m)
let lr_drain_eff_pct = 100*pout/pdrain
let lr_gate_drive_mw = 1000*pgate
let lr_switch_peak_ma = 1000*vecmax(i(vsw)[first,last])
let lr_eff_gate_pct = 100*pout/(pdrain + pgate)
print lr_pout_dbm lr_drain_eff_pct lr_gate_drive_mw lr_eff_gate_pct lr_switch_peak_ma

* DRAIN SUPPLY SWEEP, HIGH RANGE
alterparam upper=1
foreach level 0.1 0.2 0.5
  alterparam vdr=$level
  reset
  tran 1p 41.02564n 0 2p
  linearize v(rf_out) v(vdrain)
  let step = time[1] - time[0]
  let first = floor(60*period/step + 0.5)
  let last = floor(80*period/step + 0.5) - 1
  let t = time[first,last]
  let vout = v(rf_out)[first,last]
  let ratio = amplitude(vout, t, 1)/mean(v(vdrain)[first,last])
  let phase = 180/pi*cph(-(cosine(vout, t, 1) - j(sine(vout, t, 1))))
  set k$level = "$&ratio"
  set p$level = "$&phase"
end
let vout_vdd_0p1 = $k0.1
let vout_vdd_0p2 = $k0.2
let vout_vdd_0p5 = $k0.5
let phase_0p1_deg = $p0.1
let phase_0p2_deg = $p0.2
let phase_0p5_deg = $p0.5
let ratios = vector(3)
let ratios[0] = $k0.2
let ratios[1] = $k0.5
let ratios[2] = $k1p0
let phases = vector(4)
let phases[0] = $p0.1
let phases[1] = $p0.2
let phases[2] = $p0.5
let phases[3] = $p1p0
let vout_vdd_spread_pct = 100*(vecmax(ratios) - vecmin(ratios))/mean(ratios)
let ampm_deg = vecmax(phases) - vecmin(phases)
print vout_vdd_0p1 vout_vdd_0p2 vout_vdd_0p5 phase_0p1_deg phase_0p2_deg phase_0p5_deg
print vout_vdd_spread_pct ampm_deg
rusage time
.endc
.end
