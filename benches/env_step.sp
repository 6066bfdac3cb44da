env_step: whole circuit, envelope step 0.2 V to 1.0 V from the source resistance, 5 ns edge
.param envelope=0.2 seg_upper=1 clamp_level=0 rsource=50 step_at=50n step_size=0.8 range_at=1u vref=1.0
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
save v(rf_out) v(xdut.vdrain)
* A 5 ps step limit, as in the model bench's staircase, where it moved Pout by 0.02 dB from a 2 ps one.
tran 5p 150n 0 5p
rusage time
let v(vdrain) = v(xdut.vdrain)
set wr_singlescale
set wr_vecnames
wrdata env_step.dat v(rf_out) v(vdrain)
.endc
.end
