range_change: whole circuit from cold under its range controller in d_cosim, high range to low with the carrier on
.param t_request=0.6u t_low_request=6.465u t_carrier=6.525u t_high_request=6.878u t_off_request=1 t_stop=6.975u
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include cupric_polar_host.inc
.options method=gear reltol=1e-4

* SEQUENCE
* The range request falls so that clamp_lo rises 18 ns into the carrier (6.543 us), and low
* range is held for three cycles once segments 1 to 3 are off (6.869 to 6.966 us), where the
* output power is read over its last 20 periods. The request then rises, and the run stops
* 9 ns after segments 1 to 3 come back; range_return runs the return to high range.

.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit, which would hold the analog
* part to a finer step than every other whole-circuit bench; keep the default of 7.
set xtrtol=7
let t_carrier = 6.525u
let t_stop = 6.975u
save v(rf_out) v(xdut.xanalog.vdrain) v(xdut.xanalog.drain) v(xdut.seg_en1) v(xdut.clamp_lo) v(xdut.pass_en) v(xdut.en)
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
let bias_wait_us = 1e6*(pass_en_at - en_at)
let clamp_wait_ns = 1e9*(low_at - clamp_on_at)
print bias_wait_us clamp_wait_ns

* DRAIN SUPPLY AND DRAIN PEAK THROUGH THE RANGE CHANGE
* The low-range drain supply is also given from 20 ns after segments 1 to 3 go off,
* past the step that their feed-coil current leaves on vdrain.
let late_from = low_at + 20n
meas tran vdrain_at_carrier_v find v(xdut.xanalog.vdrain) at=$&t_carrier
meas tran lo_vdrain_max_v max v(xdut.xanalog.vdrain) from=$&low_at to=$&high_at
meas tran lo_vdrain_late_max_v max v(xdut.xanalog.vdrain) from=$&late_from to=$&high_at
meas tran drain_peak_v max v(xdut.xanalog.drain) from=$&t_carrier to=$&t_stop

* RECORD FOR THE OUTPUT POWER IN LOW RANGE
set wr_singlescale
set wr_vecnames
wrdata range_change.dat v(rf_out) v(xdut.seg_en1) v(xdut.xanalog.vdrain)
.endc
.end
