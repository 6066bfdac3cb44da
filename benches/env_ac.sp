env_ac: envelope amplifier response and loop gain into the PA's measured load at each level
.param rpa=35 vref=1.0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/rf_limiter.spice
.include ../build/netlist/seg_predriver.spice
.include ../build/netlist/switch_core.spice
.include ../build/netlist/cas_bias.spice
.include ../build/netlist/coil.spice
.include ../build/netlist/load_net.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/opamp.spice
.include ../build/netlist/clamp.spice
.include ../build/netlist/pass_stage.spice
.include ../spice/pa_core.spice
.options method=gear reltol=1e-4

* PA AGAINST DRAIN SUPPLY, FOR ITS DC RESISTANCE
* pa_core with its load network and 50 ohm, a 0 dBm carrier through rf_limiter, high range,
* and its drain supply a stiff staircase: vdrain's own trap and bypass hold it nearly still at
* the carrier, while a source through 20 nH and 50 ohm, loaded by pass_stage's capacitance,
* read 0.081 V over the window of its 0.1 V level, 5 to 15 ns after its step. At tt (signoff
* sim, extracted core) the resistances, 21.6, 33.2 and 39.6 ohm, are within 3.3% of those
* that the CI run of 28924b9 read over the last 20 periods of a whole-circuit run with 30 ns a
* level (21.3, 34.3 and 39.9 ohm), and the bandwidth within 0.2%, for half the CPU time.
* The envelope amplifier's copy below is unpowered while this runs; the sources here are then
* set to zero and the copy's raised, because the operating point of both powered together
* does not converge, while each one's alone does.
vvdd vdd 0 {vdd}
vvmod vmod 0 {vmod}
vcarrier carrier_s 0 sin(0 0.6325 1.95g)
rcarrier carrier_s rf_in 50
xlimiter rf_in carrier vdd 0 rf_limiter
vlogic logic 0 {vdd}
rseg0 logic seg_en0 1k
rseg1 logic seg_en1 1k
rseg2 logic seg_en2 1k
rseg3 logic seg_en3 1k
rclamp 0 clamp_lo 1k
vsupply vsw 0 pwl(0 1.0 30.3n 1.0 31.3n 0.5 46.6n 0.5 47.6n 0.1)
xcore carrier seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo drain_s vsw vdd vmod 0 pa_core
vfeed vsw feed 0
xload_s drain_s feed rf_out 0 load_net
rload rf_out 0 50

* The operating point is found by a transient with the supplies ramped over 1 us and held to
* 3 us, as in the whole-circuit benches.
.control
optran 1 0 0 10n 3u 1u
.endc

* SUPPLIES AND INPUTS OF THE COPY, RAISED ONCE THE WHOLE CIRCUIT IS DONE
.csparam copy_vmod={vmod}
.csparam copy_vdd={vdd}
.csparam copy_vref={vref}
vmod vmod_e 0 0
vpass vpass_e 0 0
vdd_e vdd_e 0 0
vref_e vref_e_s 0 0
rref_e vref_e_s vref_e 100
ren_e vdd_e en_e 1k
rpass_e vdd_e pass_en_e 1k
rclamp_e 0 clamp_lo_e 1k
venv_e env_e 0 dc 0.5 ac 0
renv_e env_e env_e_in 1k

* ENVELOPE AMPLIFIER
* The cells of env_amp are repeated here so that probes can sit in vfb, where the
* outer loop passes, and in the pass gate, where the loop through the outer Miller
* capacitor passes too. A probe in vfb alone misses that inner loop.
xbias en_e pass_en_e clamp_lo_e pbias nbias release hold lo lo_b vdd_e vmod_e 0 bias
xclamp env_div fb_div vref_e lo lo_b hold vset vfb_c pbias vmod_e 0 clamp
vprobe vfb_c vfb dc 0 ac 0
iprobe 0 vfb dc 0 ac 0
xopamp vset vfb gate_o vdrain pbias nbias vmod_e 0 opamp
vgate gate_o gate dc 0 ac 0
igate 0 gate dc 0 ac 0
xpass gate release env_e_in env_div fb_div vdrain pbias vpass_e vmod_e 0 vref_e pass_stage

* PA STAND-IN
* The load network as drawn, with the switch replaced by its measured DC resistance
xload_e drain_e vdrain out_e 0 load_net
rout_e out_e 0 50
rpa drain_e 0 {rpa}

.control
set num_threads=1

* PA DC RESISTANCE AT EACH LEVEL
* The drain supply steps down from 1.0 V through 0.5 V to 0.1 V, and the PA's resistance at each
* level is its mean supply over its mean feed current in the last 20 periods of the level, at
* least 5 ns after the step. The resistance falls from about 39 to 22 ohm over that range, so
* one value would misplace the vdrain pole at the low levels.
save v(vsw) i(vfeed)
tran 5p 62.9n 0 5p
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = 0.5
let levels[2] = 1.0
let level_end = vector(3)
let level_end[0] = 62.9n
let level_end[1] = 46.6n
let level_end[2] = 30.3n
let window = 20 / 1.95g
let rdc = vector(3)
let vlevel = vector(3)
* stays 0 unless every measure succeeds in this run
let rdc_ok = 0
foreach k 0 1 2
  let stop = level_end[$k]
  let start = stop - window
  meas tran supply_$k avg v(vsw) from=$&start to=$&stop
  meas tran feed_$k avg i(vfeed) from=$&start to=$&stop
  let rdc[$k] = supply_$k / feed_$k
  let vlevel[$k] = supply_$k
  let rdc_ok = rdc_ok + (feed_$k gt 0)
end
set rdc_plot = "{$curplot}"

foreach source vvdd vvmod vlogic vsupply
  alter $source dc = 0
end
alter vmod dc = $&copy_vmod
alter vpass dc = $&copy_vmod
alter vdd_e dc = $&copy_vdd
alter vref_e dc = $&copy_vref
save all
op
set keep = "{$curplot}"
let levels = {$rdc_plot}.levels
let rdc = {$rdc_plot}.rdc
let vlevel = {$rdc_plot}.vlevel
let rdc_ok = {$rdc_plot}.rdc_ok
let bw = vector(3)
let fc = vector(3)
let pm = vector(3)
let pmg = vector(3)
let fcg = vector(3)
let pw = vector(3)
let vd = vector(3)
let ok = 0

foreach k 0 1 2
  let lev = {$keep}.levels[$k]
  let load = {$keep}.rdc[$k]
  alter venv_e dc = $&lev
  alter rpa = $&load
  op
  let {$keep}.vd[$k] = v(vdrain)
  let {$keep}.pw[$k] = -v(vmod_e) * i(vmod) * 1e3

  * closed loop, env_s to vdrain
  alter venv_e acmag = 1
  alter vprobe acmag = 0
  alter iprobe acmag = 0
  ac dec 40 1e5 2e9
  let gdb = vdb(vdrain)
  meas ac g0_$k find gdb at=1e5
  let g3 = g0_$k - 3
  meas ac bw_$k when gdb=$&g3 fall=1
  let {$keep}.bw[$k] = bw_$k / 1e6
  let {$keep}.ok = {$keep}.ok + (bw_$k gt 0)

  * loop gain by Tian's method, voltage then current injection
  alter venv_e acmag = 0
  alter vprobe acmag = 1
  ac dec 40 1e5 2e9
  let vv = v(vfb)
  let iv = i(vprobe)
  set vplot = "{$curplot}"
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1e5 2e9
  let tv = -({$vplot}.vv + 1) / {$vplot}.vv
  let ti = -i(vprobe) / (1 + i(vprobe))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac fc_$k when loopmag=1 fall=1
  meas ac ph_$k find loopph at=fc_$k
  let {$keep}.fc[$k] = fc_$k / 1e6
  let {$keep}.pm[$k] = 180 + ph_$k
  let {$keep}.ok = {$keep}.ok + (fc_$k gt 0)
  alter iprobe acmag = 0
  * the same at the pass gate
  alter vgate acmag = 1
  ac dec 40 1e5 2e9
  let vg = v(gate)
  set gplot = "{$curplot}"
  alter vgate acmag = 0
  alter igate acmag = 1
  ac dec 40 1e5 2e9
  let tv = -({$gplot}.vg + 1) / {$gplot}.vg
  let ti = -i(vgate) / (1 + i(vgate))
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loopmag = mag(loop)
  let loopph = cph(loop) * 180 / pi
  meas ac fcg_$k when loopmag=1 fall=1
  meas ac phg_$k find loopph at=fcg_$k
  let margin = 180 + phg_$k
  let {$keep}.pmg[$k] = margin - 360 * (margin gt 180)
  let {$keep}.fcg[$k] = fcg_$k / 1e6
  let {$keep}.ok = {$keep}.ok + (fcg_$k gt 0)
  alter igate acmag = 0
end

setplot $keep
print levels vlevel rdc vd bw fc pm fcg pmg pw
if ok = 9 and rdc_ok = 3
  let rdc01_ohm = rdc[0]
  let rdc05_ohm = rdc[1]
  let rdc10_ohm = rdc[2]
  echo "pa_rdc01_ohm = $&rdc01_ohm"
  echo "pa_rdc05_ohm = $&rdc05_ohm"
  echo "pa_rdc10_ohm = $&rdc10_ohm"
  let bw_mhz = vecmin(bw)
  let pm_vfb_deg = vecmin(pm)
  let pm_gate_deg = vecmin(pmg)
  let pm_deg = (pm_vfb_deg + pm_gate_deg - abs(pm_vfb_deg - pm_gate_deg)) / 2
  let fc_spread = vecmax(fc) / vecmin(fc)
  let vmod_mw = vecmax(pw)
  echo "bw_mhz = $&bw_mhz"
  echo "pm_deg = $&pm_deg"
  echo "pm_vfb_deg = $&pm_vfb_deg"
  echo "pm_gate_deg = $&pm_gate_deg"
  let fc01_mhz = fc[0]
  let fc05_mhz = fc[1]
  let fc10_mhz = fc[2]
  let pm01_deg = pm[0]
  let pm05_deg = pm[1]
  let pm10_deg = pm[2]
  echo "fc01_mhz = $&fc01_mhz"
  echo "fc05_mhz = $&fc05_mhz"
  echo "fc10_mhz = $&fc10_mhz"
  echo "pm01_deg = $&pm01_deg"
  echo "pm05_deg = $&pm05_deg"
  echo "pm10_deg = $&pm10_deg"
  echo "fc_spread = $&fc_spread"
  echo "vmod_mw = $&vmod_mw"
else
  echo "env_ac: a measurement failed, no figures"
end
rusage time
.endc
.end
