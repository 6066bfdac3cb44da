* pa_core: segment drivers, cascoded switch, shunt capacitor, cascode bias

.subckt pa_core carrier seg_en0 seg_en1 seg_en2 seg_en3 drain vdrain vdd vmod vss

* SEGMENT DRIVERS
* Two drivers share the gate of segment 0, so every driver sees about 150 um.
xdrv0a carrier seg_en0 gate0 vdd vss seg_driver
xdrv0b carrier seg_en0 gate0 vdd vss seg_driver
xdrv1 carrier seg_en1 gate1 vdd vss seg_driver
xdrv2 carrier seg_en2 gate2 vdd vss seg_driver
xdrv3 carrier seg_en3 gate3 vdd vss seg_driver

* SWITCH
xseg0 drain gate0 x vcas vss switch_seg_wide
xseg1 drain gate1 x vcas vss switch_seg
xseg2 drain gate2 x vcas vss switch_seg
xseg3 drain gate3 x vcas vss switch_seg
xshunt drain vss shunt_cap

xcas vdrain vcas vmod vss cas_bias

.ends pa_core
