env_release: envelope amplifier recovery from load release, load step, range change and envelope steps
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
* Events: load off at 150 ns, on at 450 ns, off at 600 ns; clamp_lo high from 650 ns
* to 800 ns; load on at 900 ns; env_in 1.0 V to 0.2 V at 1000 ns and back at 1150 ns.
vdd vdd 0 {vdd}
vmod vmod 0 {vmod}
vpass vpass 0 {vmod}
vref vref_s 0 1.0
rref vref_s vref 100
ven en_s 0 {vdd}
ren en_s en 1k
vpe pass_en_s 0 {vdd}
rpe pass_en_s pass_en 1k
vlo clamp_lo_s 0 pwl(0 0 650n 0 651n {vdd} 800n {vdd} 801n 0)
rlo clamp_lo_s clamp_lo 1k
venv env_s 0 pwl(0 1.0 1000n 1.0 1002n 0.2 1150n 0.2 1152n 1.0)
renv env_s env_in 1k

xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp

* PA STAND-IN
* Feed coil and drain capacitance stay on vdrain; a kit switch connects the
* 33 ohm DC load of the PA (27 ohm and its own on-resistance).
xlf vdrain pa coil l=2.4n
xcpa pa 0 cap_cmim w=36e-6 l=36e-6 m=1
rpa pa sw 27
xsw sw sw_g 0 0 sg13_lv_nmos w=200u l=0.13u ng=20 m=1
vsw sw_s 0 pwl(0 {vdd} 150n {vdd} 150.2n 0 450n 0 450.2n {vdd} 600n {vdd} 600.2n 0 900n 0 900.2n {vdd})
rsw sw_s sw_g 1k

.control
set num_threads=1
save v(vdrain) i(vpass)
tran 50p 1300n 0 50p
let vd = v(vdrain)

* A window's settling time is the last instant at which vdrain lies outside 5% of its
* target, measured from the event; a window that never settles gives its full length.
let win = (time ge 150n) * (time lt 450n)
let out = win * (abs(vd - 1.0) gt 0.05)
let release_settle_ns = (vecmax(time * out) - 150n) * (vecmax(out) gt 0) * 1e9
let release_max_v = vecmax(vd * win)
let release_min_v = -vecmax(-vd * win - 10 * (1 - win))
let tail = (time ge 400n) * (time lt 450n)
let release_pp_mv = 1e3 * (vecmax(vd * tail) + vecmax(-vd * tail - 10 * (1 - tail)))
meas tran release_err_v find vd at=250n
let release_err_pct = 100 * abs(release_err_v - 1.0)

let win = (time ge 450n) * (time lt 600n)
let out = win * (abs(vd - 1.0) gt 0.05)
let step_settle_ns = (vecmax(time * out) - 450n) * (vecmax(out) gt 0) * 1e9
let step_min_v = -vecmax(-vd * win - 10 * (1 - win))
let step_max_v = vecmax(vd * win)

* low range without load: clamp_lo rises at 650 ns
let win = (time ge 650n) * (time lt 800n)
let out = win * (vd gt 0.51)
let low_fall_ns = (vecmax(time * out) - 650n) * (vecmax(out) gt 0) * 1e9
let tail = (time ge 750n) * (time lt 800n)
let low_pp_mv = 1e3 * (vecmax(vd * tail) + vecmax(-vd * tail - 10 * (1 - tail)))
meas tran low_v avg vd from=750n to=800n

* back to high range without load, then the load returns at 900 ns
let win = (time ge 800n) * (time lt 900n)
let out = win * (abs(vd - 1.0) gt 0.05)
let high_settle_ns = (vecmax(time * out) - 800n) * (vecmax(out) gt 0) * 1e9
let high_max_v = vecmax(vd * win)
let win = (time ge 900n) * (time lt 1000n)
let out = win * (abs(vd - 1.0) gt 0.05)
let step2_settle_ns = (vecmax(time * out) - 900n) * (vecmax(out) gt 0) * 1e9
let step2_min_v = -vecmax(-vd * win - 10 * (1 - win))

* envelope steps under load
let win = (time ge 1000n) * (time lt 1150n)
let out = win * (abs(vd - 0.2) gt 0.01)
let down_settle_ns = (vecmax(time * out) - 1000n) * (vecmax(out) gt 0) * 1e9
let down_min_v = -vecmax(-vd * win - 10 * (1 - win))
let win = (time ge 1150n) * (time le 1300n)
let out = win * (abs(vd - 1.0) gt 0.05)
let up_settle_ns = (vecmax(time * out) - 1150n) * (vecmax(out) gt 0) * 1e9
let up_max_v = vecmax(vd * win)
let tail = (time ge 1250n) * (time le 1300n)
let up_pp_mv = 1e3 * (vecmax(vd * tail) + vecmax(-vd * tail - 10 * (1 - tail)))

meas tran load_a avg i(vpass) from=100n to=140n
meas tran idle_a avg i(vpass) from=400n to=440n
let load_ma = -1e3 * load_a
let idle_ma = -1e3 * idle_a

echo "release_settle_ns = $&release_settle_ns"
echo "release_err_pct = $&release_err_pct"
echo "release_max_v = $&release_max_v"
echo "release_min_v = $&release_min_v"
echo "release_pp_mv = $&release_pp_mv"
echo "step_settle_ns = $&step_settle_ns"
echo "step_min_v = $&step_min_v"
echo "step_max_v = $&step_max_v"
echo "low_fall_ns = $&low_fall_ns"
echo "low_v = $&low_v"
echo "low_pp_mv = $&low_pp_mv"
echo "high_settle_ns = $&high_settle_ns"
echo "high_max_v = $&high_max_v"
echo "step2_settle_ns = $&step2_settle_ns"
echo "step2_min_v = $&step2_min_v"
echo "down_settle_ns = $&down_settle_ns"
echo "down_min_v = $&down_min_v"
echo "up_settle_ns = $&up_settle_ns"
echo "up_max_v = $&up_max_v"
echo "up_pp_mv = $&up_pp_mv"
echo "load_ma = $&load_ma"
echo "idle_ma = $&idle_ma"
rusage time
.endc
.end
