power_down: whole circuit from cold under its range controller in d_cosim, power-down from high range with the carrier on
.param t_request=0.6u t_low_request=1 t_carrier=6.525u t_high_request=2 t_off_request=6.529u t_stop=7.015u
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cupric_polar_host.inc
.options method=gear reltol=1e-4

* SEQUENCE
* range_hi stays high. The carrier starts at 6.525 us in high range, settled with the carrier
* off since 6.28 us, and en_req falls 4 ns later, so that the power-down starts with segments
* off at 6.608 us; it ends with en low about 391 ns later, and the run stops at 7.015 us.

.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit, which would hold the analog
* part to a finer step than every other whole-circuit bench; keep the default of 7.
set xtrtol=7
let t_carrier = 6.525u
let t_stop = 7.015u
save v(rf_out) v(xdut.xanalog.vdrain) v(xdut.xanalog.drain) v(xdut.seg_en0) v(xdut.pass_en) v(xdut.en)
* No step limit: with the carrier off the step grows between clock edges, and with it on
* the truncation-error control holds it near 5 ps.
tran 5p $&t_stop 0 1n uic
rusage time

* SEQUENCE ON THE CONTROLLER'S OUTPUTS
meas tran en_at when v(xdut.en)=0.6 rise=1
meas tran pass_en_at when v(xdut.pass_en)=0.6 rise=1
meas tran off_at when v(xdut.seg_en0)=0.6 fall=1 td=$&t_carrier
meas tran pass_off_at when v(xdut.pass_en)=0.6 fall=1 td=$&off_at
meas tran en_off_at when v(xdut.en)=0.6 fall=1 td=$&pass_off_at
let bias_wait_us = 1e6*(pass_en_at - en_at)
let carrier_to_off_ns = 1e9*(off_at - t_carrier)
let drain_wait_ns = 1e9*(pass_off_at - off_at)
print bias_wait_us carrier_to_off_ns drain_wait_ns

* HIGH RANGE WITH THE CARRIER, THEN THE POWER-DOWN
meas tran hi_drain_peak_v max v(xdut.xanalog.drain) from=$&t_carrier to=$&off_at
meas tran off_drain_peak_v max v(xdut.xanalog.drain) from=$&off_at to=$&t_stop
meas tran off_vdrain_max_v max v(xdut.xanalog.vdrain) from=$&off_at to=$&t_stop
meas tran off_vdrain_end_v find v(xdut.xanalog.vdrain) at=$&t_stop
.endc
.end
