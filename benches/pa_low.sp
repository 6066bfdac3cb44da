pa_low: whole circuit, low range (segment 0, clamp_lo), env_in 1.0 V, 0 dBm carrier
.param envelope=1.0 seg_upper=0 clamp_level=1 rsource=50 step_at=1u step_size=0 range_at=1u vref=1.0 carrier=1.95e9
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
* 43 ohm, about the PA's DC resistance in low range (0.5 V over 8.9 to 13.8 mA at the four
* corners), loads vdrain through the operating point and leaves within 1 ns as the carrier
* starts, so that the envelope loop meets only the difference between the two loads.
vpre preload 0 pwl(0 {1/43} 1n 0)
bpre xdut.vdrain 0 i = v(xdut.vdrain)*v(preload)

* post measures at the carrier that the deck prints
.csparam carrier_hz={carrier}

.control
set num_threads=1
print carrier_hz
save v(rf_out) v(xdut.vdrain) v(env_in) v(xdut.drain) v(xdut.xcore.x) v(xdut.xcore.gate0) v(vdd) v(vmod) i(vvdd) i(vvmod) v(xdut.xload.mid) l.xdut.xload.xlf.l1#branch l.xdut.xload.xls.l1#branch l.xdut.xload.xlo.l1#branch
* Without the preload the envelope loop settles from the carrier's start with a tail of about
* 50 ns (the op-amp's lag network): at tt vdrain stood 13 mV above its settled value 30 ns in and
* still 0.3 mV at 200 ns. With it, vdrain was within 0.1 mV of its value at 200 ns from 30 ns on
* at tt, and over 80 to 100 ns within 0.2 mV at ss_hot and 0.1 mV at ff_cold, where the PA's load
* is a fifth away from the preload (signoff sim, extracted core, vref 1.00 and 1.01 V). So the
* run lasts 100 ns and keeps its last 20 ns.
tran 5p 100n 80n 5p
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
