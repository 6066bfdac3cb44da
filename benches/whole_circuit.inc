* Whole circuit with its supplies, envelope source and static control levels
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

* SUPPLIES
vvdd vdd 0 {vdd}
vvmod vmod 0 {vmod}
vvpass vpass 0 {vmod}

* ENVELOPE AND REFERENCE
venv env_base 0 {envelope}
vstep env_s env_base pwl(0 0 {step_at} 0 {step_at+5n} {step_size})
renv env_s env_in {rsource}
vvref vref_s 0 {vref}
rvref vref_s vref 100

* CONTROL LEVELS, EACH FROM 1 KOHM
vlogic logic 0 {vdd}
vupper upper 0 pwl(0 {vdd*seg_upper} {range_at} {vdd*seg_upper} {range_at+1n} {vdd*(1-seg_upper)})
vclamp clamp_s 0 pwl(0 {vdd*clamp_level} {range_at} {vdd*clamp_level} {range_at+1n} {vdd*(1-clamp_level)})
rseg0 logic seg_en0 1k
rseg1 upper seg_en1 1k
rseg2 upper seg_en2 1k
rseg3 upper seg_en3 1k
rclamp clamp_s clamp_lo 1k
ren logic en 1k
rpass logic pass_en 1k

xdut rf_in env_in vref rf_out seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo en pass_en vdd vmod vpass 0 polar_analog
rload rf_out 0 50

* OPERATING POINT
* The whole circuit's operating point fails in gmin and source stepping at ss_cold
* (the pass device sits at the edge of triode), and ngspice's own fallback has
* failed there too. It is found instead by a transient with the supplies ramped
* over 1 us and held to 3 us, which the bias and the pass-device release need.
* This section runs ahead of each deck's own.
.control
optran 1 0 0 10n 3u 1u
.endc
