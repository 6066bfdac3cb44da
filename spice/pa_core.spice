* pa_core: segment pre-drivers, switch core (final stages, cascoded switch, shunt capacitor), cascode bias

.subckt pa_core carrier seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo drain vdrain vdd vmod vss

* PRE-DRIVERS
* Segment 0 has two final stages, each with its own pre-driver.
xdrv0a carrier seg_en0 pre0a vdd vss seg_predriver
xdrv0b carrier seg_en0 pre0b vdd vss seg_predriver
xdrv1 carrier seg_en1 pre1 vdd vss seg_predriver
xdrv2 carrier seg_en2 pre2 vdd vss seg_predriver
xdrv3 carrier seg_en3 pre3 vdd vss seg_predriver

* SWITCH CORE
xsw pre0a pre0b pre1 pre2 pre3 drain x gate0 gate1 gate2 gate3 vcas vdd vss switch_core

* Each range has its own follower; in high range vcas rides higher over the middle of the envelope.
xcas vdrain vcas vmod vss clamp_lo vdd cas_bias

.ends pa_core
