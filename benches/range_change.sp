range_change: whole circuit from cold under its range controller in d_cosim, high to low range and back, then power-down, carrier on
.param t_request=0.6u t_low_request=6.465u t_carrier=6.525u t_high_request=6.878u t_off_request=7.18u t_stop=7.665u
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
.include ../spice/cupric_polar.spice
.options method=gear reltol=1e-4

* RANGE CONTROLLER IN ICARUS
* range_ctrl with the pins that cupric_polar gives it, holding the routed gate netlist
* (tb/range_ctrl_cosim.sv) in d_cosim. One threshold at vdd/2 keeps the clock from
* passing through an unknown state that the cell models would latch.
.subckt range_ctrl clk rst_n range_hi en_req seg_en3 seg_en2 seg_en1 seg_en0 clamp_lo en pass_en vdd vss
cclk clk vss 3f $ input pins of the first cells
crst rst_n vss 3f
crange range_hi vss 3f
creq en_req vss 3f
ain [clk rst_n range_hi en_req] [clk_d rst_n_d range_hi_d en_req_d] ctrl_in
alogic [clk_d rst_n_d range_hi_d en_req_d] [seg3_d seg2_d seg1_d seg0_d clamp_d en_d pass_d] ctrl_logic
aout [seg3_d seg2_d seg1_d seg0_d clamp_d en_d pass_d] [seg_en3 seg_en2 seg_en1 seg_en0 clamp_lo en pass_en] ctrl_out
.ends range_ctrl

* The output delay is a flip-flop's clock to Q plus the output buffer (about 0.35 ns at tt),
* and the 100 ps edges are a buf_1 into the 20 fF of a level shifter or NAND input. The
* bridges hold the corner's vdd from time zero while the rail ramps, which no figure sees.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl_cosim.vvp"] delay=0.35n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* SUPPLIES FROM COLD
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvmod vmod 0 pwl(0 0 0.5u {vmod})
vvpass vpass 0 pwl(0 0 0.5u {vmod})

* HOST: 30.72 MHZ CLOCK, RESET, REQUESTS
* Each request changes 12 to 23 ns before the clock edge that samples it, and the
* controller acts two edges later. The power-up ends with the clamp released at 6.28 us.
* The range request falls so that clamp_lo rises 18 ns into the carrier (6.543 us),
* low range is held for three cycles once segments 1 to 3 are off (6.869 to 6.966 us),
* high range for seven cycles once the clamp is released again (7.031 to 7.259 us), and
* en_req falls so that the power-down starts at 7.259 us and ends with en low at 7.650 us.
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 16.08n 32.552n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 0.55u 0 0.551u {vdd})
rrst rst_s rst_n 1k
ven_req en_req_s 0 pwl(0 0 {t_request} 0 {t_request+1n} {vdd} {t_off_request} {vdd} {t_off_request+1n} 0)
ren_req en_req_s en_req 1k
vrange range_s 0 pwl(0 {vdd} {t_low_request} {vdd} {t_low_request+1n} 0 {t_high_request} 0 {t_high_request+1n} {vdd})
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
* XSPICE devices lower trtol to 1 for the whole circuit, which would hold the analog
* part to a finer step than every other whole-circuit bench; keep the default of 7.
set xtrtol=7
let t_carrier = 6.525u
let t_stop = 7.665u
save v(rf_out) v(xdut.xanalog.vdrain) v(xdut.xanalog.drain) v(xdut.seg_en1) v(xdut.seg_en0) v(xdut.clamp_lo) v(xdut.pass_en) v(xdut.en)
* No step limit: with the carrier off the step grows between clock edges, and with it on
* the truncation-error control holds it near 5 ps.
tran 5p $&t_stop 0 1n uic
rusage time

* SEQUENCE ON THE CONTROLLER'S OUTPUTS
meas tran en_at when v(xdut.en)=0.6 rise=1
meas tran pass_en_at when v(xdut.pass_en)=0.6 rise=1
meas tran clamp_on_at when v(xdut.clamp_lo)=0.6 rise=1 td=$&t_carrier
meas tran low_at when v(xdut.seg_en1)=0.6 fall=1 td=$&t_carrier
meas tran high_at when v(xdut.seg_en1)=0.6 rise=1 td=$&low_at
meas tran release_at when v(xdut.clamp_lo)=0.6 fall=1 td=$&high_at
meas tran off_at when v(xdut.seg_en0)=0.6 fall=1 td=$&release_at
meas tran pass_off_at when v(xdut.pass_en)=0.6 fall=1 td=$&off_at
meas tran en_off_at when v(xdut.en)=0.6 fall=1 td=$&pass_off_at
let bias_wait_us = 1e6*(pass_en_at - en_at)
let clamp_wait_ns = 1e9*(low_at - clamp_on_at)
let release_wait_ns = 1e9*(release_at - high_at)
let drain_wait_ns = 1e9*(pass_off_at - off_at)
print bias_wait_us clamp_wait_ns release_wait_ns drain_wait_ns

* DRAIN SUPPLY AND DRAIN PEAK THROUGH THE RANGE CHANGES
* The low-range drain supply is also given from 20 ns after segments 1 to 3 go off,
* past the step that their feed-coil current leaves on vdrain.
let late_from = low_at + 20n
meas tran vdrain_at_carrier_v find v(xdut.xanalog.vdrain) at=$&t_carrier
meas tran lo_vdrain_max_v max v(xdut.xanalog.vdrain) from=$&low_at to=$&high_at
meas tran lo_vdrain_late_max_v max v(xdut.xanalog.vdrain) from=$&late_from to=$&high_at
meas tran drain_peak_v max v(xdut.xanalog.drain) from=$&t_carrier to=$&off_at

* POWER-DOWN WITH THE CARRIER ON
meas tran off_drain_peak_v max v(xdut.xanalog.drain) from=$&off_at to=$&t_stop
meas tran off_vdrain_max_v max v(xdut.xanalog.vdrain) from=$&off_at to=$&t_stop
meas tran off_vdrain_end_v find v(xdut.xanalog.vdrain) at=$&t_stop

* RECORD FOR THE OUTPUT POWER IN EACH RANGE
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(rf_out) v(xdut.seg_en1) v(xdut.seg_en0) v(xdut.xanalog.vdrain)
.endc
.end
