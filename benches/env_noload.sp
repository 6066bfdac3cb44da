env_noload: envelope amplifier loop gain with the PA switch idle
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/clamp.spice
.include ../build/netlist/opamp.spice
.include ../build/netlist/pass_stage.spice
.include ../build/netlist/coil.spice
.options method=gear reltol=1e-4

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vmod vmod 0 {vmod}
vpass vpass 0 {vmod}
vref vref_s 0 1.0
rref vref_s vref 100
ven en_s 0 {vdd}
ren en_s en 1k
vpe pass_en_s 0 {vdd}
rpe pass_en_s pass_en 1k
vlo clamp_lo_s 0 dc 0
rlo clamp_lo_s clamp_lo 1k
venv env_s 0 dc 0.5 ac 0
renv env_s env_in 1k

* ENVELOPE AMPLIFIER
* The cells of env_amp are repeated here so that probes can sit in vfb, where the
* outer loop passes, and in the pass gate, where the loop through the outer Miller
* capacitor passes too. A probe in vfb alone misses that inner loop.
xbias en pass_en clamp_lo pbias nbias release hold lo lo_b vdd vmod 0 bias
xclamp env_div fb_div vref lo lo_b hold vset vfb_c pbias vmod 0 clamp
vprobe vfb_c vfb dc 0 ac 0
iprobe 0 vfb dc 0 ac 0
xopamp vset vfb gate_o vdrain pbias nbias vmod 0 opamp
vgate gate_o gate dc 0 ac 0
igate 0 gate dc 0 ac 0
xpass gate release env_in env_div fb_div vdrain pbias vpass vmod 0 vref pass_stage

* IDLE PA
* Without a carrier the switch is off, so the feed coil ends in the shunt
* capacitance alone and only the bleed loads vdrain.
xlf vdrain pa coil l=4n
xcpa pa 0 cap_cmim w=28e-6 l=28e-6 m=1

.control
set num_threads=1
set keep = "{$curplot}"
* high range at 0.1, 0.5 and 1.0 V, then low range at 0.1 V and clamped
let levels = vector(5)
let ranges = vector(5)
let levels[0] = 0.1
let levels[1] = 0.5
let levels[2] = 1.0
let levels[3] = 0.1
let levels[4] = 1.0
let ranges[0] = 0
let ranges[1] = 0
let ranges[2] = 0
let ranges[3] = @vdd[dc]
let ranges[4] = @vdd[dc]
let vd = vector(5)
let fc = vector(5)
let pm = vector(5)
let pmg = vector(5)
let fcg = vector(5)
let ok = 0

foreach k 0 1 2 3 4
  let lev = {$keep}.levels[$k]
  let lo = {$keep}.ranges[$k]
  alter venv dc = $&lev
  alter vlo dc = $&lo
  op
  let {$keep}.vd[$k] = v(vdrain)

  * loop gain by Tian's method, voltage then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1e5 2e9
  let vv = v(vfb)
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
print levels ranges vd fc pm fcg pmg
if ok = 10
  let pm_noload_vfb_deg = vecmin(pm)
  let pm_noload_gate_deg = vecmin(pmg)
  let pm_noload_deg = (pm_noload_vfb_deg + pm_noload_gate_deg - abs(pm_noload_vfb_deg - pm_noload_gate_deg)) / 2
  let fc_noload_min_mhz = vecmin(fc)
  let fc_noload_max_mhz = vecmax(fc)
  let vdrain_lo_v = vd[4]
  echo "pm_noload_deg = $&pm_noload_deg"
  echo "pm_noload_vfb_deg = $&pm_noload_vfb_deg"
  echo "pm_noload_gate_deg = $&pm_noload_gate_deg"
  echo "fc_noload_min_mhz = $&fc_noload_min_mhz"
  echo "fc_noload_max_mhz = $&fc_noload_max_mhz"
  echo "vdrain_lo_v = $&vdrain_lo_v"
else
  echo "env_noload: a measurement failed, no figures"
end
rusage time
.endc
.end
