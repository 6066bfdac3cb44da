range_change: whole circuit from cold under its range controller, high to low range and back with the carrier on
.param t_carrier=6.9u t_low_request=6.94u t_high_request=7.4u t_stop=7.75u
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
.include ../build/logic/range_ctrl.spice
.include ../spice/pa_core.spice
.include ../spice/env_amp.spice
.include ../spice/polar_analog.spice
.include ../spice/cupric_polar.spice
.options method=gear reltol=1e-4

* SUPPLIES FROM COLD
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvmod vmod 0 pwl(0 0 0.5u {vmod})
vvpass vpass 0 pwl(0 0 0.5u {vmod})

* HOST: 30.72 MHZ CLOCK, RESET, REQUESTS
* The range request falls 40 ns after the carrier starts and rises again once
* low range has been held for about 60 ns.
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 16.08n 32.552n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 0.7u 0 0.701u {vdd})
rrst rst_s rst_n 1k
ven_req en_req_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren_req en_req_s en_req 1k
vrange range_s 0 pwl(0 0 0.5u {vdd} {t_low_request} {vdd} {t_low_request+1n} 0 {t_high_request} 0 {t_high_request+1n} {vdd})
rrange range_s range_hi 1k

* ENVELOPE AT FULL SCALE, SO THAT THE CLAMP SETS VDRAIN IN LOW RANGE
venv env_s 0 pwl(0 0 0.5u 1.0)
renv env_s env_in 50
vvref vref_s 0 pwl(0 0 0.5u 1.0)
rvref vref_s vref 100

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
vcarrier carrier_s 0 sin(0 0.6325 1.95g {t_carrier})
rcarrier carrier_s rf_in 50

xdut rf_in env_in vref rf_out range_hi en_req clk rst_n vdd vmod vpass 0 cupric_polar
rload rf_out 0 50

.control
set num_threads=1
let t_carrier = 6.9u
let t_stop = 7.75u
save v(rf_out) v(xdut.xanalog.vdrain) v(xdut.xanalog.drain) v(xdut.seg_en1) v(xdut.seg_en0) v(xdut.clamp_lo) v(xdut.pass_en) v(xdut.en)
* The step is left to the truncation-error control, which holds the carrier at
* about 5 ps; a fixed 5 ps limit would cost about a million steps before it.
tran 5p $&t_stop 0 1n uic
rusage time

* SEQUENCE ON TRANSISTORS
meas tran en_at when v(xdut.en)=0.6 rise=1
meas tran pass_en_at when v(xdut.pass_en)=0.6 rise=1
meas tran clamp_on_at when v(xdut.clamp_lo)=0.6 rise=1 td=$&t_carrier
meas tran low_at when v(xdut.seg_en1)=0.6 fall=1 td=$&t_carrier
meas tran high_at when v(xdut.seg_en1)=0.6 rise=1 td=$&low_at
meas tran release_at when v(xdut.clamp_lo)=0.6 fall=1 td=$&high_at
let bias_wait_us = 1e6*(pass_en_at - en_at)
let clamp_wait_ns = 1e9*(low_at - clamp_on_at)
let release_wait_ns = 1e9*(release_at - high_at)
print bias_wait_us clamp_wait_ns release_wait_ns

* LOW-RANGE DRAIN SUPPLY AND DRAIN PEAK
meas tran lo_vdrain_max_v max v(xdut.xanalog.vdrain) from=$&low_at to=$&high_at
meas tran drain_peak_v max v(xdut.xanalog.drain) from=$&t_carrier to=$&t_stop
let settled_from = t_stop - 20n
meas tran hi_vdrain_v avg v(xdut.xanalog.vdrain) from=$&settled_from to=$&t_stop

* RECORD FOR THE OUTPUT POWER IN EACH RANGE
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(rf_out) v(xdut.seg_en1) v(xdut.clamp_lo) v(xdut.xanalog.vdrain)
.endc
.end
