carrier_off: whole circuit, carrier removed, range changed without carrier, limiter output forced high
.param envelope=1.0 seg_upper=1 clamp_level=0 rsource=50 step_at=1u step_size=0 range_at=50n force_at=350n vref=1.0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include whole_circuit.inc
.options method=gear reltol=1e-4

* CARRIER
* 0 dBm for 49 whole periods, then nothing: the second source cancels the first exactly.
vcarrier carrier_s carrier_off sin(0 0.6325 1.95g)
vcancel carrier_off 0 sin(0 -0.6325 1.95g 25.128205n)
rcarrier carrier_s rf_in 50

* RANGE AND FORCED REST
* Low range is set at 50 ns with no carrier; the range controller waits 300 ns before
* it turns the upper segments off. From 350 ns a wide pMOS pulls the limiter output
* to vdd, as a limiter whose offset left it high would hold it, still in low range.
vforce force 0 pwl(0 {vdd} {force_at} {vdd} {force_at+0.2n} 0)
xforce xdut.carrier force logic logic sg13_lv_pmos w=40u l=0.13u ng=8 m=1
.control
set num_threads=1
save v(xdut.vdrain) v(xdut.drain) v(xdut.xcore.gate1) v(xdut.xcore.gate0) l.xdut.xload.xlf.l1#branch i(vvpass)
tran 5p 380n 0 0.1n
rusage time
let feed = l.xdut.xload.xlf.l1#branch

* high range, 15 to 25 ns after the carrier stops
meas tran off_feed avg feed from=40n to=50n
meas tran off_vdrain_v avg v(xdut.vdrain) from=40n to=50n
meas tran off_gate0_v max v(xdut.xcore.gate0) from=40n to=50n
meas tran off_gate1_v max v(xdut.xcore.gate1) from=40n to=50n
meas tran off_vdrain_pp_v pp v(xdut.vdrain) from=40n to=50n

* low range with no carrier: the drain supply must come down to the cap within the wait
meas tran off_low_vdrain_40ns_v find v(xdut.vdrain) at=90n
meas tran off_low_vdrain_v avg v(xdut.vdrain) from=300n to=350n
meas tran off_low_vdrain_max_v max v(xdut.vdrain) from=300n to=350n

* rest forced high, high range
meas tran forced_feed avg feed from=370n to=380n
meas tran forced_pass avg i(vvpass) from=370n to=380n
meas tran forced_vdrain_v avg v(xdut.vdrain) from=370n to=380n
meas tran forced_drain_max_v max v(xdut.drain) from=350n to=380n
let off_feed_ma = 1000*off_feed
let forced_feed_ma = 1000*forced_feed
let forced_pass_ma = -1000*forced_pass
print off_feed_ma off_vdrain_v off_vdrain_pp_v off_gate0_v off_gate1_v off_low_vdrain_40ns_v off_low_vdrain_v off_low_vdrain_max_v
print forced_feed_ma forced_pass_ma forced_vdrain_v forced_drain_max_v
.endc
.end
