vdrain_z: impedance into the drain supply from 0.5 to 6 GHz, high range at 1.0 V
.param envelope=1.0 rpa=42 duty=0.5
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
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
.include ../spice/env_amp.spice
.options method=gear reltol=1e-4

* SUPPLIES AND CONTROL LEVELS, HIGH RANGE
vvdd vdd 0 {vdd}
vvmod vmod 0 {vmod}
vvpass vpass 0 {vmod}
venv env_s 0 {envelope}
renv env_s env_in 50
vvref vref_s 0 1.0
rvref vref_s vref 100
vlogic logic 0 {vdd}
ren logic en 1k
rpass logic pass_en 1k
rclamp 0 clamp_lo 1k

* ENVELOPE AMPLIFIER
* pass device, its bypass and carrier trap, dividers and bleed, driven by the op-amp
xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass 0 env_amp

* FEED COIL AND LOAD NETWORK
xload drain vdrain rf_out 0 load_net
rload rf_out 0 50

* PA DC LOAD
* The PA's mean current at 1.0 V (about 42 ohm, as in pa_high's preload) leaves the drain
* through an ideal current source, so that the pass device and the feed coil carry high
* range's DC current while the source adds nothing to the impedance.
ipa drain 0 dc {envelope/rpa}

* SWITCH CORE, TIME-AVERAGED
* An AC run can't switch, so the drain sees the switch's admittance averaged over the
* carrier period: duty times that of a copy of pa_core held on plus (1 - duty) times that
* of a copy held off. Each copy follows the drain's AC voltage through a unity VCVS, and a
* CCCS draws the share of its current from the drain. The mixing products of the real
* switching are left out. The on copy carries the mean on-state current (the DC current
* over the duty) through a DC block, and the off copy sits one drain supply above the
* drain, about the mean drain voltage while the switch is off. Both copies' cascode bias
* sees vdrain at its DC level.
vfix vdrain_fix 0 {envelope}
xon logic logic logic logic logic 0 drain_on vdrain_fix vdd vmod 0 pa_core
eon on_follow 0 drain 0 1
von on_follow on_block 0
con on_block drain_on 1m
ion 0 drain_on dc {envelope/rpa/duty}
fon drain 0 von {duty}
xoff 0 logic logic logic logic 0 drain_off vdrain_fix vdd vmod 0 pa_core
eoff off_follow 0 drain 0 1
voff_shift off_shift off_follow dc {envelope}
voff off_shift drain_off 0
foff drain 0 voff {1-duty}

* PROBE
iprobe 0 vdrain dc 0 ac 1

.control
set num_threads=1
save all
op
let vdrain_dc = v(vdrain)
let on_drain_v = v(drain_on)
let off_drain_v = v(drain_off)
let on_gate_v = v(xon.gate1)
let off_gate_v = v(xoff.gate1)
let pass_ma = -i(vvpass) * 1e3
print vdrain_dc on_drain_v off_drain_v on_gate_v off_gate_v pass_ma
echo "vdrain_dc_v = $&vdrain_dc"
echo "on_drain_v = $&on_drain_v"
echo "off_drain_v = $&off_drain_v"

* Every copy must sit in its state and vdrain at the envelope, or the figures mean nothing.
let state_ok = (abs(vdrain_dc - @venv[dc]) lt 0.02) and (on_gate_v gt 0.9 * @vvdd[dc]) and (off_gate_v lt 0.1)
let state_ok = state_ok and (on_drain_v lt 0.5) and (off_drain_v gt 1.5)
if state_ok
  save v(vdrain)
  ac lin 1101 0.5g 6g
  let z_re = real(v(vdrain))
  let z_im = imag(v(vdrain))
  set wr_singlescale
  set wr_vecnames
  wrdata vdrain_z.dat z_re z_im
else
  echo "vdrain_z: the operating point is not high range at 1.0 V with one copy on and one off, no record"
end
rusage time
.endc
.end
