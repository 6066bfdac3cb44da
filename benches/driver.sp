limiter start-up without carrier and low-range drive with segments 1 to 3 disabled
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/rf_limiter.spice
.include ../build/netlist/seg_predriver.spice
.include ../build/netlist/switch_core.spice
.options method=gear reltol=1e-4

* SUPPLY RAMP AND CARRIER
* The rail ramps in 5 ns with no carrier, and a 0 dBm carrier starts at
* 40 periods (20.5 ns), from zero phase.
.param freq=1.95e9 period={1/freq}
.param emf0={sqrt(8*50*1e-3)}
vlim vdd_lim 0 pwl(0 0 5n {vdd})
vdrv vdd_drv 0 pwl(0 0 5n {vdd})
vcar car 0 sin(0 {emf0} {freq} {40*period})
rsource car rf_in 50

* LOW RANGE ENABLES
* Segment 0 is enabled 9 ns after the ramp, as the range controller does
* once its start-up count has run out.
ven on_src 0 pwl(0 0 14n 0 14.1n {vdd})
ren0 on_src en0 1k
ren1 0 en1 1k
ren2 0 en2 1k
ren3 0 en3 1k

* DEVICE UNDER TEST
xlimiter rf_in carrier vdd_lim 0 rf_limiter
xdriver0a carrier en0 pre0a vdd_drv 0 seg_predriver
xdriver0b carrier en0 pre0b vdd_drv 0 seg_predriver
xdriver1 carrier en1 pre1 vdd_drv 0 seg_predriver
xdriver2 carrier en2 pre2 vdd_drv 0 seg_predriver
xdriver3 carrier en3 pre3 vdd_drv 0 seg_predriver

* SWITCH CORE
* The drain is held near 1 V through 10 ohm and the cascodes are biased on,
* so the final stages see the switch gates with their Miller charge.
xcore pre0a pre0b pre1 pre2 pre3 drain x g0 g1 g2 g3 vcas vdd_drv 0 switch_core
vswitch sw 0 1.0
rdrain sw drain 10
* cascode gates held as cas_bias holds them, through its decoupling
vcasb vcas_s 0 1.6
rcas vcas_s vcas 100
ccas vcas 0 10p

.control
set num_threads=1
save v(vdd_lim) i(vlim) i(vdrv) v(carrier) v(g0) v(g1) v(g2) v(g3)
tran 1p 32.82n 0 2p
linearize v(vdd_lim) i(vlim) i(vdrv) v(carrier) v(g0) v(g1) v(g2) v(g3)

let period=1/1.95e9
let step=time[1] - time[0]
let last=length(time) - 1
let supply=v(vdd_lim)[last]
let mid=0.5*supply

* LIMITER START-UP WITHOUT CARRIER
* Time from the end of the ramp to the last fall of the limiter output
let first=floor(5n/step + 0.5)
let stop=floor(40*period/step + 0.5) - 1
let high=v(carrier)[first,stop] gt mid
let settled=vecmax(time[first,stop]*high)
let startup_settle_ns=0
if settled gt 0
  let startup_settle_ns=(settled - 5n)*1e9
end

* GATES ONCE ENABLED, STILL WITHOUT CARRIER
let first=floor(15n/step + 0.5)
let startup_rest_v=vecmax(v(g0)[first,stop])
foreach gate g1 g2 g3
  let level=vecmax(v($gate)[first,stop])
  if level gt startup_rest_v
    let startup_rest_v=level
  end
end

* DISABLED SEGMENTS UNDER CARRIER
let first=floor(40*period/step + 0.5)
let disabled_gate_v=vecmax(v(g1)[first,last])
foreach gate g2 g3
  let level=vecmax(v($gate)[first,last])
  if level gt disabled_gate_v
    let disabled_gate_v=level
  end
end

* SEGMENT 0 IN LOW RANGE
* Six whole periods, starting 12 periods after the carrier
let first=floor(52*period/step + 0.5)
let stop=floor(58*period/step + 0.5) - 1
let wave=v(g0)[first,stop]
let low_swing_v=vecmax(wave) - vecmin(wave)
let high=wave gt mid
let low_duty_pct=100*mean(high)
let low_vdd_mw=-mean(i(vlim)[first,stop] + i(vdrv)[first,stop])*supply*1000

print startup_settle_ns startup_rest_v disabled_gate_v low_swing_v low_duty_pct low_vdd_mw
rusage time
.endc
.end
