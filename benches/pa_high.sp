pa_high: whole circuit, high range, env_in 1.0 V, 0 dBm carrier
.param envelope=1.0 seg_upper=1 clamp_level=0 rsource=50 step_at=1u step_size=0 range_at=1u vref=1.0 carrier=1.95e9
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include whole_circuit.inc
.options method=gear reltol=1e-4

* CARRIER, 0 dBm AVAILABLE FROM 50 OHM
vcarrier carrier_s 0 sin(0 0.6325 {carrier})
rcarrier carrier_s rf_in 50

* PRELOAD
* 42 ohm, about the PA's DC resistance in high range at 1.0 V (34 to 51 ohm at the four
* corners), loads vdrain through the operating point and leaves within 1 ns as the carrier
* starts, so that the envelope loop meets only the difference between the two loads and has
* settled by the window of 40 to 50 ns. Without it vdrain read 13 to 22 mV above env_in
* there, inside the loop's settling tail of about 50 ns (CI run of 28924b9).
vpre preload 0 pwl(0 {1/42} 1n 0)
bpre xdut.vdrain 0 i = v(xdut.vdrain)*v(preload)

* post measures at the carrier that the deck prints
.csparam carrier_hz={carrier}

.control
set num_threads=1
print carrier_hz
save v(rf_out) v(xdut.vdrain) v(env_in) v(xdut.drain) v(xdut.xcore.x) v(xdut.xcore.gate1) v(vdd) v(vmod) i(vvdd) i(vvmod) v(xdut.xload.mid) l.xdut.xload.xlf.l1#branch l.xdut.xload.xls.l1#branch l.xdut.xload.xlo.l1#branch
tran 2p 50n 0 2p
rusage time
let i_feed = l.xdut.xload.xlf.l1#branch
let i_series = l.xdut.xload.xls.l1#branch
let i_shunt = l.xdut.xload.xlo.l1#branch
let v(mid) = v(xdut.xload.mid)
let v(vdrain) = v(xdut.vdrain)
let v(drain) = v(xdut.drain)
let v(x) = v(xdut.xcore.x)
let v(gate) = v(xdut.xcore.gate1)
set wr_singlescale
set wr_vecnames
wrdata pa_high.dat v(rf_out) v(vdrain) v(env_in) v(drain) v(x) v(gate) v(mid) i_feed i_series i_shunt v(vdd) i(vvdd) v(vmod) i(vvmod)
.endc
.end
