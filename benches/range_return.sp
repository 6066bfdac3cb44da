range_return: whole circuit from cold under its range controller in d_cosim, low range to high with the carrier on
.param t_request=0.6u t_low_request=0.1u t_carrier=6.525u t_high_request=6.5615u t_off_request=1 t_stop=6.935u
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cupric_polar_host.inc
.options method=gear reltol=1e-4

* SEQUENCE
* range_hi is low before the reset ends, so the controller powers up in low range. The carrier
* starts at 6.525 us, and the range request rises so that segments 1 to 3 come on at 6.641 us
* and the clamp is released at 6.706 us. High range is then held for seven cycles, as long
* as range_change held it before its power-down, and the output power is read over the last
* 20 periods of the run.

.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit, which would hold the analog
* part to a finer step than every other whole-circuit bench; keep the default of 7.
set xtrtol=7
let t_carrier = 6.525u
let t_stop = 6.935u
save v(rf_out) v(xdut.xanalog.vdrain) v(xdut.xanalog.drain) v(xdut.seg_en1) v(xdut.clamp_lo)
* No step limit: with the carrier off the step grows between clock edges, and with it on
* the truncation-error control holds it near 5 ps.
tran 5p $&t_stop 0 1n uic
rusage time

* SEQUENCE ON THE CONTROLLER'S OUTPUTS
meas tran high_at when v(xdut.seg_en1)=0.6 rise=1 td=$&t_carrier
meas tran release_at when v(xdut.clamp_lo)=0.6 fall=1 td=$&high_at
let release_wait_ns = 1e9*(release_at - high_at)
let high_held_ns = 1e9*(t_stop - release_at)
print release_wait_ns high_held_ns

* DRAIN SUPPLY AND DRAIN PEAK THROUGH THE RETURN
meas tran vdrain_at_return_v find v(xdut.xanalog.vdrain) at=$&high_at
meas tran drain_peak_v max v(xdut.xanalog.drain) from=$&t_carrier to=$&t_stop

* RECORD FOR THE OUTPUT POWER IN HIGH RANGE
set wr_singlescale
set wr_vecnames
wrdata range_return.dat v(rf_out) v(xdut.seg_en1) v(xdut.xanalog.vdrain)
.endc
.end
