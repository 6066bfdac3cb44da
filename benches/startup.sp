startup: bias current after vmod ramps of 1 us and 100 us and after en
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.options method=gear reltol=1e-4

* SUPPLIES AND INPUTS
* vmod: 1 us ramp at 0, off at 20 us, 100 us ramp from 25 us; en low from 145 to 155 us
vdd vdd 0 {vdd}
vmod vmod 0 pwl(0 0 1u {vmod} 20u {vmod} 21u 0 25u 0 125u {vmod})
ven en_s 0 pwl(0 {vdd} 145u {vdd} 145.001u 0 155u 0 155.001u {vdd})
ren en_s en 1k
vpe pass_en_s 0 {vdd}
rpe pass_en_s pass_en 1k
vlo clamp_lo_s 0 0
rlo clamp_lo_s clamp_lo 1k

xbias en pass_en clamp_lo pbias nbias release hold lo lo_b vdd vmod 0 bias

* LOADS OF ENV_AMP ON THE BIAS
* Mirror devices of the op-amp, clamp and pass stage at their own sizes; the op-amp
* tail and stage-2 sink are measured, the rest only load the gate lines.
xtail tail_d pbias vmod vmod sg13_hv_pmos w=32u l=1u ng=8 m=1
vtail tail_d 0 1.0
xsink sink_d nbias 0 0 sg13_hv_nmos w=72u l=1u ng=36 m=1
vsink sink_d 0 0.9
xctail ld1 pbias vmod vmod sg13_hv_pmos w=16u l=1u ng=4 m=1
xcload ld1 pbias vmod vmod sg13_hv_pmos w=4u l=1u ng=1 m=1
xlimit ld1 pbias vmod vmod sg13_hv_pmos w=8u l=1u ng=2 m=1
xbleed ld1 pbias vmod vmod sg13_hv_pmos w=4u l=1u ng=1 m=1
xld1 ld1 ld1 0 0 sg13_hv_nmos w=10u l=1u ng=5 m=1
xpull gate release vmod vmod sg13_hv_pmos w=20u l=0.45u ng=2 m=1
xcgate gate 0 cap_cmim w=45e-6 l=45e-6 m=1
xsl1 ref lo t5 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xsh1 ref lo_b t11 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
vt5 t5 0 0.2
vt11 t11 0 0.44
xcref ref 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xrhold hold hold_slow 0 rppd w=1e-6 l=192e-6 m=1 b=0
xchold hold_slow 0 cap_cmim w=52e-6 l=52e-6 m=1

.control
set num_threads=1
tran 10n 175u 0 50n
let itail = i(vtail)
let isink = -i(vsink)

* settle_us is the longest time, after the end of either vmod ramp or after the rising
* en edge, until the op-amp tail and stage-2 sink currents stay within 5% of their final
* values (the mean over the last 1.5 us before the next event)
meas tran tail1 avg itail from=18u to=19.5u
meas tran tail2 avg itail from=143u to=144.5u
meas tran tail3 avg itail from=173u to=174.5u
meas tran sink1 avg isink from=18u to=19.5u
meas tran sink2 avg isink from=143u to=144.5u
meas tran sink3 avg isink from=173u to=174.5u

let w1 = (time ge 1u) * (time le 19.5u)
let w2 = (time ge 125u) * (time le 144.5u)
let w3 = (time ge 155u) * (time le 174.5u)
let out1 = w1 * ((abs(itail - tail1) gt 0.05 * abs(tail1)) + (abs(isink - sink1) gt 0.05 * abs(sink1)))
let out2 = w2 * ((abs(itail - tail2) gt 0.05 * abs(tail2)) + (abs(isink - sink2) gt 0.05 * abs(sink2)))
let out3 = w3 * ((abs(itail - tail3) gt 0.05 * abs(tail3)) + (abs(isink - sink3) gt 0.05 * abs(sink3)))
let late1 = vecmax(time * (out1 gt 0))
let late2 = vecmax(time * (out2 gt 0))
let late3 = vecmax(time * (out3 gt 0))
let settle1 = abs(late1 - 1u) * (late1 gt 1u) * 1e6
let settle2 = abs(late2 - 125u) * (late2 gt 125u) * 1e6
let settle3 = abs(late3 - 155u) * (late3 gt 155u) * 1e6

* A dead bias would sit inside any band around zero, so the figure needs live currents.
let tail_ua = 1e6 * tail3
let sink_ua = 1e6 * sink3
let low_tail = (tail1 + tail2 - abs(tail1 - tail2)) / 2
let low_tail = (low_tail + tail3 - abs(low_tail - tail3)) / 2
let low_sink = (sink1 + sink2 - abs(sink1 - sink2)) / 2
let low_sink = (low_sink + sink3 - abs(low_sink - sink3)) / 2
let low_ua = 1e6 * (low_tail + low_sink - abs(low_tail - low_sink)) / 2
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
if low_ua gt 20
  let settle_us = (settle1 + settle2 + abs(settle1 - settle2)) / 2
  let settle_us = (settle_us + settle3 + abs(settle_us - settle3)) / 2
  echo "settle_ramp1_us = $&settle1"
  echo "settle_ramp100_us = $&settle2"
  echo "settle_en_us = $&settle3"
  echo "settle_us = $&settle_us"
else
  echo "startup: a bias current is below 20 uA, no settling figure"
end
rusage time
.endc
.end
