env_limit: pass device current limit into a shorted PA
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
vref vref_s 0 1.0
rref vref_s vref 100
ven en_s 0 {vdd}
ren en_s en 1k
vpe pass_en_s 0 {vdd}
rpe pass_en_s pass_en 1k
vlo clamp_lo_s 0 0
rlo clamp_lo_s clamp_lo 1k
venv env_s 0 1.0
renv env_s env_in 1k

xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp

* LOAD
* The heaviest PA load (30 ohm) steps at 3 us to a switch stuck on (9 ohm with the
* feed coil) and at 6 us to a short (1 ohm).
xlf vdrain pa coil l=4n
bload pa 0 i = v(pa) / (time < 3u ? 30 : (time < 6u ? 9 : 1))

.control
set num_threads=1
tran 2n 9u
meas tran full_load_a avg i(vpass) from=2.5u to=2.9u
meas tran full_load_v avg v(vdrain) from=2.5u to=2.9u
meas tran stuck_a avg i(vpass) from=5.5u to=5.9u
meas tran short_a avg i(vpass) from=8.5u to=8.9u

* a limit loop that rings or cycles shows as a ripple on the settled current
meas tran stuck_pp_a pp i(vpass) from=5.5u to=5.9u
meas tran short_pp_a pp i(vpass) from=8.5u to=8.9u
meas tran stuck_peak_a min i(vpass) from=3u to=5.9u
meas tran short_peak_a min i(vpass) from=6u to=8.9u
let full_load_ma = -1e3 * full_load_a
let stuck_ma = -1e3 * stuck_a
let short_ma = -1e3 * short_a
let stuck_pp_ma = 1e3 * stuck_pp_a
let short_pp_ma = 1e3 * short_pp_a
let stuck_peak_ma = -1e3 * stuck_peak_a
let short_peak_ma = -1e3 * short_peak_a
echo "full_load_ma = $&full_load_ma"
echo "full_load_v = $&full_load_v"
echo "stuck_ma = $&stuck_ma"
echo "short_ma = $&short_ma"
echo "stuck_pp_ma = $&stuck_pp_ma"
echo "short_pp_ma = $&short_pp_ma"
echo "stuck_peak_ma = $&stuck_peak_ma"
echo "short_peak_ma = $&short_peak_ma"
rusage time
.endc
.end
