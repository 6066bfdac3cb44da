limiter and segment drivers into the switch gates, carrier -3 to +3 dBm then removed
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/rf_limiter.spice
.include ../build/netlist/seg_predriver.spice
.include ../build/netlist/switch_core.spice
.options method=gear reltol=1e-4

* CARRIER
* Delayed sines summed at whole periods step the available power from
* 0 dBm to -3 dBm to +3 dBm and then stop it, with no jump in the waveform.
.param freq=1.95e9 period={1/freq}
.param emf0={sqrt(8*50*1e-3)}
.param emfm3={sqrt(8*50*1e-3*10**(-0.3))}
.param emfp3={sqrt(8*50*1e-3*10**(0.3))}
vcar0 car1 0 sin(0 {emf0} {freq} 0)
vcar1 car2 car1 sin(0 {emfm3-emf0} {freq} {16*period})
vcar2 car3 car2 sin(0 {emfp3-emfm3} {freq} {32*period})
vcar3 car car3 sin(0 {-emfp3} {freq} {48*period})
rsource car rf_in 50

* SUPPLIES AND ENABLES
vlim vdd_lim 0 {vdd}
vdrv vdd_drv 0 {vdd}
ven en_src 0 {vdd}
ren0 en_src en0 1k
ren1 en_src en1 1k
ren2 en_src en2 1k
ren3 en_src en3 1k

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
save v(vdd_lim) i(vlim) i(vdrv) v(g0) v(g1) v(g2) v(g3)
tran 1p 32.82n 0 2p
linearize v(vdd_lim) i(vlim) i(vdrv) v(g0) v(g1) v(g2) v(g3)

let period=1/1.95e9
let step=time[1] - time[0]
let supply=mean(v(vdd_lim))
let lo=0.1*supply
let hi=0.9*supply
let mid=0.5*supply

* POWER AT 0 DBM
let first=floor(8*period/step + 0.5)
let last=floor(16*period/step + 0.5) - 1
let ilim=mean(i(vlim)[first,last])
let idrv=mean(i(vdrv)[first,last])
let limiter_mw=-ilim*supply*1000
let vdd_mw=-(ilim + idrv)*supply*1000

* GATE FIGURES AT -3 AND +3 DBM
* Each window starts nine periods after its power step and spans six whole
* periods, so the time between 10% and 90% on rising samples over six is the
* mean rise time.
let swing_min=10
let rise_max=0
let fall_max=0
let duty_min=100
let duty_max=0
foreach gate g0 g1
  foreach start 25 41
    let first=floor($start*period/step + 0.5)
    let last=floor(($start + 6)*period/step + 0.5) - 1
    let wave=v($gate)[first,last]
    let count=length(wave)
    let swing=vecmax(wave) - vecmin(wave)
    let high=wave gt mid
    let duty=100*mean(high)

    let next=wave[1,count - 1]
    let previous=wave[0,count - 2]
    let slope=next - previous
    let above=next gt lo
    let below=next lt hi
    let inside=above*below
    let rising=slope gt 0
    let falling=slope lt 0
    let rise=mean(inside*rising)*(count - 1)*step/6
    let fall=mean(inside*falling)*(count - 1)*step/6

    * A gate that stops toggling would read as fast edges, so the run ends
    * there without figures.
    let crossing=(previous lt mid)*(next ge mid)
    let edges=mean(crossing)*(count - 1)
    if abs(edges - 6) gt 0.5
      echo "$gate toggles $&edges times in six periods from period $start"
      quit
    end

    if swing lt swing_min
      let swing_min=swing
    end
    if rise gt rise_max
      let rise_max=rise
    end
    if fall gt fall_max
      let fall_max=fall
    end
    if duty lt duty_min
      let duty_min=duty
    end
    if duty gt duty_max
      let duty_max=duty
    end
  end
end

* REST WITHOUT CARRIER
* The carrier stops at 48 periods, and the gates are read over the last
* nanosecond of the run, 14 to 16 periods later.
let first=floor(31.8n/step + 0.5)
let rest_max=-1
foreach gate g0 g1 g2 g3
  let level=vecmax(v($gate)[first,length(time) - 1])
  if level gt rest_max
    let rest_max=level
  end
end

let duty_pct=duty_min
if 50 - duty_min lt duty_max - 50
  let duty_pct=duty_max
end
let gate_swing_v=swing_min
let duty_min_pct=duty_min
let duty_max_pct=duty_max
let rise_ps=rise_max*1e12
let fall_ps=fall_max*1e12
let gate_rest_v=rest_max
print gate_swing_v duty_pct duty_min_pct duty_max_pct rise_ps fall_ps gate_rest_v vdd_mw limiter_mw
rusage time
.endc
.end
