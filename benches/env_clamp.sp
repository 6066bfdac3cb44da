env_clamp: drain supply against env_in in both ranges, DC
.param rpa=35 vref=1.0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/clamp.spice
.include ../build/netlist/opamp.spice
.include ../build/netlist/pass_stage.spice
.include ../build/netlist/coil.spice
.include ../spice/env_amp.spice
.options method=gear reltol=1e-4

* SUPPLIES AND INPUTS
vdd vdd 0 {vdd}
vmod vmod 0 {vmod}
vpass vpass 0 {vmod}
vref vref_s 0 {vref}
rref vref_s vref 100
ven en_s 0 {vdd}
ren en_s en 1k
vpe pass_en_s 0 {vdd}
rpe pass_en_s pass_en 1k
vlo clamp_lo_s 0 {vdd}
rlo clamp_lo_s clamp_lo 1k
venv env_s 0 0.5
renv env_s env_in 1k

xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp

* PA STAND-IN
xlf vdrain pa coil l=4n
rpa pa 0 {rpa}

.control
set num_threads=1

* Each sweep starts with env_div well under the clamp's tap, where the comparator passes env_div
* with sel low. Its operating point may come from ngspice's transient fallback, so sel is printed
* at the first point of each sweep to show that the comparator started resolved.

* low range
dc venv 0.3 1.0 0.005
let sel = v(xenv.xclamp.sel)
let lo_sel_start = sel[0]
echo "lo_sel_start_v = $&lo_sel_start"
let vd = v(vdrain)
let below = v(env_s) le 0.8
let lo_max = vecmax(vd * below)
meas dc vd_lo_at_1v find vd at=1.0
meas dc vd_lo_at_0p3 find vd at=0.3
meas dc vd_lo_at_0p45 find vd at=0.45
let lo_err03 = 100 * abs(vd_lo_at_0p3 / 0.3 - 1)
let lo_err045 = 100 * abs(vd_lo_at_0p45 / 0.45 - 1)
echo "lo_max_v = $&lo_max"
echo "lo_clamp_v = $&vd_lo_at_1v"
echo "lo_err03_pct = $&lo_err03"
echo "lo_err045_pct = $&lo_err045"

* high range, env_in up to vmod
alter vlo dc = 0
let vtop = @vmod[dc]
dc venv 0.1 $&vtop 0.01
let sel = v(xenv.xclamp.sel)
let hi_sel_start = sel[0]
echo "hi_sel_start_v = $&hi_sel_start"
let vd = v(vdrain)
let hi_max = vecmax(vd)
meas dc vd_hi_at_0p1 find vd at=0.1
meas dc vd_hi_at_0p5 find vd at=0.5
meas dc vd_hi_at_1v find vd at=1.0
let hi_err01 = 100 * abs(vd_hi_at_0p1 / 0.1 - 1)
let hi_err05 = 100 * abs(vd_hi_at_0p5 / 0.5 - 1)
let hi_err10 = 100 * abs(vd_hi_at_1v - 1)
echo "hi_max_v = $&hi_max"
echo "hi_at_1v = $&vd_hi_at_1v"
echo "hi_err01_pct = $&hi_err01"
echo "hi_err05_pct = $&hi_err05"
echo "hi_err10_pct = $&hi_err10"
rusage time
.endc
.end
