pa_low: whole circuit, low range (segment 0, clamp_lo), env_in 1.0 V, 0 dBm carrier
.param envelope=1.0 seg_upper=0 clamp_level=1 rsource=50 step_at=1u step_size=0 range_at=1u vref=1.0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include whole_circuit.inc
.options method=gear reltol=1e-4

* CARRIER, 0 dBm AVAILABLE FROM 50 OHM
vcarrier carrier_s 0 sin(0 0.6325 1.95g)
rcarrier carrier_s rf_in 50

.control
set num_threads=1
save v(rf_out) v(xdut.vdrain) v(env_in) v(xdut.drain) v(xdut.xcore.x) v(xdut.xcore.gate0) v(vdd) v(vmod) i(vvdd) i(vvmod) v(xdut.xload.mid) l.xdut.xload.xlf.l1#branch l.xdut.xload.xls.l1#branch l.xdut.xload.xlo.l1#branch
* The envelope loop settles from the carrier's start with a tail of about 50 ns (the op-amp's lag
* network), which left vdrain 5 mV high at 50 ns, so the run lasts 200 ns and keeps its last 20 ns.
* A 5 ps step limit keeps the CPU time within about twice that of 50 ns at 2 ps.
tran 5p 200n 180n 5p
rusage time
let i_feed = l.xdut.xload.xlf.l1#branch
let i_series = l.xdut.xload.xls.l1#branch
let i_shunt = l.xdut.xload.xlo.l1#branch
let v(mid) = v(xdut.xload.mid)
let v(vdrain) = v(xdut.vdrain)
let v(drain) = v(xdut.drain)
let v(x) = v(xdut.xcore.x)
let v(gate) = v(xdut.xcore.gate0)
set wr_singlescale
set wr_vecnames
wrdata pa_low.dat v(rf_out) v(vdrain) v(env_in) v(drain) v(x) v(gate) v(mid) i_feed i_series i_shunt v(vdd) i(vvdd) v(vmod) i(vvmod)
.endc
.end
