power_up: whole circuit from cold, bias then pass device then carrier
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
.include ../spice/env_amp.spice
.include ../spice/polar_analog.spice
.options method=gear reltol=1e-4

* SEQUENCE
* Rails ramp over 0.5 us; en at 0.6 us; pass_en at 1.0 us, once the bias has settled;
* segments and carrier at 2.5 us, once vdrain has come up under its soft start.
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvmod vmod 0 pwl(0 0 0.5u {vmod})
vvpass vpass 0 pwl(0 0 0.5u {vmod})
ven en_s 0 pwl(0 0 0.6u 0 0.601u {vdd})
ren en_s en 1k
vpass_en pass_en_s 0 pwl(0 0 1u 0 1.001u {vdd})
rpass pass_en_s pass_en 1k
vseg seg_s 0 pwl(0 0 2.5u 0 2.501u {vdd})
rseg0 seg_s seg_en0 1k
rseg1 seg_s seg_en1 1k
rseg2 seg_s seg_en2 1k
rseg3 seg_s seg_en3 1k
vclamp clamp_s 0 0
rclamp clamp_s clamp_lo 1k
venv env_s 0 pwl(0 0 0.5u 1.0)
renv env_s env_in 50
vvref vref_s 0 pwl(0 0 0.5u 1.0)
rvref vref_s vref 100
vcarrier carrier_s 0 sin(0 0.6325 1.95g 2.5u)
rcarrier carrier_s rf_in 50

xdut rf_in env_in vref rf_out seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo en pass_en vdd vmod vpass 0 polar_analog
rload rf_out 0 50

.control
set num_threads=1
save v(xdut.vdrain) v(xdut.drain) v(rf_out)
tran 10p 2.56u 0 1n uic
rusage time
meas tran vdrain_before_pass_v max v(xdut.vdrain) from=0.6u to=1u
meas tran vdrain_peak_v max v(xdut.vdrain) from=0 to=2.5u
meas tran vdrain_at_carrier_v find v(xdut.vdrain) at=2.5u
meas tran drain_peak_v max v(xdut.drain) from=2.5u to=2.56u
meas tran vdrain_settled_v avg v(xdut.vdrain) from=2.54u to=2.56u
.endc
.end
