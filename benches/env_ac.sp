env_ac: envelope amplifier response and loop gain into the PA's measured load
.param rpa=35
.param envelope=1.0 seg_upper=1 clamp_level=0 rsource=50 step_at=1u step_size=0 range_at=1u
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include whole_circuit.inc
.options method=gear reltol=1e-4

* WHOLE CIRCUIT, FOR THE PA'S DC RESISTANCE
* It runs first at 1.0 V, high range, with a 0 dBm carrier, while the copy below is
* unpowered. Its sources are then set to zero and the copy's raised, because the
* operating point of both circuits powered together does not converge, while each
* one's alone does.
vcarrier carrier_s 0 sin(0 0.6325 1.95g)
rcarrier carrier_s rf_in 50

* SUPPLIES AND INPUTS OF THE COPY, RAISED ONCE THE WHOLE CIRCUIT IS DONE
.csparam copy_vmod={vmod}
.csparam copy_vdd={vdd}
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

* PA DC RESISTANCE, 25 TO 30 NS AFTER THE CARRIER STARTS
save v(xdut.vdrain) l.xdut.xload.xlf.l1#branch
tran 5p 30n 0 5p
* stays 0 unless both measures succeed in this run
let measured = 0
meas tran supply avg v(xdut.vdrain) from=25n to=30n
meas tran feed avg l.xdut.xload.xlf.l1#branch from=25n to=30n
let measured = supply / feed
set pa_rdc = "$&measured"
alter rpa = $pa_rdc
foreach source vvdd vvmod vvpass vlogic vvref venv
  alter $source dc = 0
end
alter vmod dc = $&copy_vmod
alter vpass dc = $&copy_vmod
alter vdd_e dc = $&copy_vdd
alter vref_e dc = 1.0
save all
op
set keep = "{$curplot}"
let levels = vector(3)
let levels[0] = 0.1
let levels[1] = 0.5
let levels[2] = 1.0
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
  alter venv_e dc = $&lev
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
print levels vd bw fc pm fcg pmg pw
if ok = 9 and $pa_rdc gt 0
  echo "pa_rdc_ohm = $pa_rdc"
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
