offset: envelope amplifier offset and lowest restorable envelope, high range, PA load
.param rpa=33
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

* SUPPLIES AND CONTROLS
* Everything ramps up from zero in a transient, so the level shifters and the bias
* start as they do in the circuit rather than from a solved operating point.
vdd vdd 0 pwl(0 0 1u {vdd})
vmod vmod 0 pwl(0 0 1u {vmod})
vpass vpass 0 pwl(0 0 1u {vmod})
vref vref_s 0 pwl(0 0 1u 1.0)
rref vref_s vref 100
ren vdd en 1k
rpe vdd pass_en 1k
rlo 0 clamp_lo 1k

* ENVELOPE
* 0.5 V until 3 us, then 41 levels of 150 ns each, from 0.2 V down in 1 dB steps
venv env_s 0 pwl(
+ 0n 0.5 3000n 0.5 3002n 0.2 3150n 0.2 3152n 0.17825 3300n 0.17825
+ 3302n 0.15887 3450n 0.15887 3452n 0.14159 3600n 0.14159 3602n 0.12619 3750n 0.12619
+ 3752n 0.11247 3900n 0.11247 3902n 0.10024 4050n 0.10024 4052n 0.089337 4200n 0.089337
+ 4202n 0.079621 4350n 0.079621 4352n 0.070963 4500n 0.070963 4502n 0.063246 4650n 0.063246
+ 4652n 0.056368 4800n 0.056368 4802n 0.050238 4950n 0.050238 4952n 0.044774 5100n 0.044774
+ 5102n 0.039905 5250n 0.039905 5252n 0.035566 5400n 0.035566 5402n 0.031698 5550n 0.031698
+ 5552n 0.028251 5700n 0.028251 5702n 0.025179 5850n 0.025179 5852n 0.02244 6000n 0.02244
+ 6002n 0.02 6150n 0.02 6152n 0.017825 6300n 0.017825 6302n 0.015887 6450n 0.015887
+ 6452n 0.014159 6600n 0.014159 6602n 0.012619 6750n 0.012619 6752n 0.011247 6900n 0.011247
+ 6902n 0.010024 7050n 0.010024 7052n 0.0089337 7200n 0.0089337 7202n 0.0079621 7350n 0.0079621
+ 7352n 0.0070963 7500n 0.0070963 7502n 0.0063246 7650n 0.0063246 7652n 0.0056368 7800n 0.0056368
+ 7802n 0.0050238 7950n 0.0050238 7952n 0.0044774 8100n 0.0044774 8102n 0.0039905 8250n 0.0039905
+ 8252n 0.0035566 8400n 0.0035566 8402n 0.0031698 8550n 0.0031698 8552n 0.0028251 8700n 0.0028251
+ 8702n 0.0025179 8850n 0.0025179 8852n 0.002244 9000n 0.002244 9002n 0.002 9150n 0.002
+ )
renv env_s env_in 50

xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp

* PA STAND-IN
* Feed coil, drain capacitance and the PA's DC resistance (about 35 ohm with the coil)
xlf vdrain pa coil l=2.4n
xcpa pa 0 cap_cmim w=36e-6 l=36e-6 m=1
rpa pa 0 {rpa}

.control
set num_threads=1
save v(vdrain) v(env_in) v(xenv.vfb) v(xenv.vset)
tran 1n 9.15u 0 2n
linearize v(vdrain) v(env_in) v(xenv.vfb) v(xenv.vset)

* OP-AMP OFFSET AT 0.5 V
* In closed loop the op-amp's inputs differ by its input offset, mismatch and
* systematic parts together.
let offset = v(xenv.vfb) - v(xenv.vset)
let vos_mv = 1e3 * mean(offset[2900,2999])
let error05_mv = 1e3 * (mean(v(vdrain)[2900,2999]) - mean(v(env_in)[2900,2999]))

* STAIRCASE
let count = 41
let level = vector(count)
let drain = vector(count)
let error_db = vector(count)
let k = 0
while k lt count
  let first = 3100 + 150 * k
  let last = first + 49
  let level[k] = mean(v(env_in)[first,last])
  let drain[k] = mean(v(vdrain)[first,last])
  let error_db[k] = 20 * log10(abs(drain[k] / level[k]))
  let k = k + 1
end
print level drain error_db > staircase.txt

* FLOOR
* The first level from the top whose error exceeds 1 dB ends the search. The floor
* lies between it and the level above, where the error reaches 1 dB on a log scale.
let k = 0
while k lt count
  if abs(error_db[k]) gt 1
    break
  end
  let k = k + 1
end
let error100_mv = 1e3 * (drain[6] - level[6])
echo "vos_mv = $&vos_mv"
echo "error05_mv = $&error05_mv"
echo "error100_mv = $&error100_mv"
if k eq 0
  echo "offset: vdrain is more than 1 dB from env_in at 0.2 V, no floor"
else
  if k eq count
    let floor_mv = 1e3 * level[count - 1]
  else
    let above = abs(error_db[k - 1])
    let below = abs(error_db[k])
    let share = (1 - above) / (below - above)
    let floor_mv = 1e3 * exp(ln(level[k - 1]) + share * (ln(level[k]) - ln(level[k - 1])))
  end
  echo "floor_mv = $&floor_mv"
end
rusage time
.endc
.end
