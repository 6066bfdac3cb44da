# Design failures

Each entry is a failure met while the circuit was designed, with its cause and the fix taken. Figures name the bench, the corner and the view (all are schematic unless stated).

## Limiter and segment drivers

- **Self-biased slicer lost its rest offset at ss_cold.** A resistor pull-down on a self-biased inverter gave 5 to 10 mV of offset at 1.08 V and -20 C, because the inverter then runs in subthreshold and can't carry the offset current. Fix: a small pMOS current source into the slicer's feedback resistor, and a buffer whose trip point sits above the slicer's.
- **No gain at ss_cold, duty 27 to 37% at -3 dBm** (limiter bench). The slicer's gain at 1.95 GHz was 0.74, and a long rppd loaded its input with about 18 fF. Fix: that resistor was removed (the current source replaces it) and one inverter was cut.
- **Buffer with the slicer's own p/n ratio** left no trip margin. Fix: buffer p/n of 2 against the slicer's 1.5.
- **A DC-coupled second common-source stage** pulled up slowly through its resistor load and gave 30 to 40% duty. It was dropped.
- **Output toggled again about 12 ns after the carrier stopped** (ss_cold). The self-bias loops recovered slowly. Fix: smaller coupling capacitors (294 to 150 fF and 216 to 96 fF) and a larger offset. A +3 dBm carrier still leaves 3 to 5 ns of toggling before the output rests low.
- **Still open: the limiter output rests high while vdd is below about 0.94 V at ss_cold** (0.74 V at tt), and for up to 6 ns after a 5 ns ramp, since subthreshold gm times the feedback resistor falls below one. The segment enables must stay low until vdd is up, which the range controller's counted start-up will do. The driver bench models that order.

## Switch, cascode bias and load network

- **Drain efficiency near 45% at tt, not the planned 60%, and no zero-voltage switching** (pa_switch, drain at 1.1 to 1.3 V at turn-on). At turn-off the drain current charges the strapped node x and the hv channel charge, about 4 pC a cycle or roughly 8 mW at 1.0 V. The plan's 1.4 pF for the strap is too low. Tuning for zero-voltage switching cost more in harmonics and coil current than it saved, and narrower cascodes, a lower vcas and other Lf, X and C1 sets all stayed within about 2 points. The network was chosen for the best result at ss_hot. No fix was found within this architecture.
- **Pout 8.92 dBm at ss_hot with the first cas_bias.** A resistor feed from vmod bent the vcas law down, to 1.46 V at 1.0 V. Fix: a pMOS mirror feed and a 0.9 divider tap, giving 1.61 V and 10.0 dBm (pa_switch, ss_hot).
- **A second follower that would take no current from vdrain** needed a 1.8 V offset, because the hv pMOS threshold is about 1 V. One follower on a vdrain divider was used instead, so current only ever leaves vdrain.
- **Low-range efficiency at ss_hot of 22.4% with ideal gate drive.** Fix: the 1.15 V floor on vcas (vcas near 1.3 V at 0.5 V) and a 330 um segment 0.
- **First floor diode (4/1 um) set a 1.7 V floor.** Replaced with 40/0.5 um and 300 ohm.
- **AM/PM of 14 to 21 degrees against the 10 degree budget** (pa_switch sweep, 0.1 to 1.0 V). The phase falls at low drain supply wherever vcas is lower there. A fixed vcas of 1.8 V gave 12.7 degrees and 8.6% spread at tt but cut low-range drain efficiency to about 24%. The tracking law stays, because it decides the binding low-range row. Open: a cas_bias that knows the range could have both.
- **Where the drain power goes** (pa_high loss breakdown, whole circuit, schematic, before the retune). At ss_hot, of 22.3 mW: switch core 11.5, Lf 1.8, Lo 0.4, Ls 0.06, harmonics in the load 0.3, fundamental 8.2, rest 0.01. Inside the core the lv channels take 3.7 mW and the hv channels 6.2 mW. At tt, of 28.5 mW: core 12.3, Lf 2.9, fundamental 12.2. About 4 mW of the core is lost while the gate rises, because the drain is still near 1.1 V then.
- **The switch bench hid two losses.** Its ideal drain supply shorts the vdrain bypass, and its 40 ps edges were three times faster than the drivers' (143 ps rise and 95 ps fall at ss_hot). A scratch deck with the real drivers and a 23 pF bypass behind 20 ohm came within 0.2 dB and 0.3 points of pa_high at ss_hot and tt. In it, the edges alone cost about 1 dB of Pout at ss_hot (ideal edges of 34, 82 and 129 ps gave 9.96, 9.49 and 8.96 dBm) and almost no efficiency. Pout also rises about 0.25 dB per point of gate duty, which the limiter duty row bounds. pa_switch now drives the real final stages inside switch_core.
- **Network retuned with the bypass in series.** Lf 2.9 nH and Lo 8.0 nH (R_load 39.7 ohm) gave 40.0% against 36.6% at ss_hot on the scratch deck, with the same Pout. Other Lf (2.6, 3.2, 3.5 nH), C0 (2.8, 4.0 pF), Ls (0.05, 0.6 nH) and shunt capacitors (0.8, 1.25, 1.35 pF) were within 0.5 points or worse. Wider (460 um) or narrower (300 um) hv cascodes and narrower lv switches cost efficiency.
- **Cascode gate ripple of 0.17 V at 1.95 GHz** cost about 0.3 dB at ss_hot against a quiet vcas. Four 5.6 pF decoupling capacitors in place of two gave +0.13 dB and +0.4 points (eight gave 0.05 dB more), but cut the tracking bandwidth of vcas to 12.6 MHz at 0.5 V (pa_cas_bias, ss_hot) against the 15 MHz it must follow. Not taken: with two capacitors pa_cas_bias reads 23.0 and 36.5 MHz at 0.5 and 0.8 V.
- **The cascode bias now knows the range.** In high range a 1 kohm resistor under the floor diode lifts the floor to about 1.47 V at ss_hot, and in low range clamp_lo shorts it with an lv nMOS, so the tracking law is unchanged there. With four decoupling capacitors pa_switch at ss_hot read an AM/PM of 11.3 degrees (was 21.3) and a Vout/Vdd spread of 7.1% (was 16.5%), with the same Pout, efficiency and low-range figures. A lower vcas in low range (1.2 V) gained at most 0.1 point of low-range efficiency, and a smaller feed current lowered vcas in both ranges and was not taken.
- **Still open: AM/PM of 20.6 degrees at ss_hot** (pa_switch on the extracted core, two decoupling capacitors, high-range law, 0.1 to 1.0 V), against the 10 degree budget, with a Vout/Vdd spread of 2.4%. Most of the phase moves between 0.1 and 0.5 V, where vcas sits on its floor. The other corners were not run, because pa_switch on the extracted core takes about 25 minutes a corner.

## Envelope amplifier

- **Input pair in triode.** A 4 um mirror (Vgs 1.04 V) pushed the pMOS pair into triode at 0.1 V, giving a 17 mV error and a 6 MHz crossover. Fix: a 16 um mirror.
- **Bias units of 34 uA instead of 10 uA** from a 5.2 kohm constant-gm resistor. Fix: 12 kohm.
- **Crossover jumped to 150 MHz with 25 degrees at ff_cold** with a nulling resistor of 4 kohm or more, since the loop gain had a shelf near unity. Fix: about 1 kohm.
- **Loop unstable with no PA load** (phase margin -45 degrees with a 0.2 mA bleed). The pass device's gain was too small for the inner Miller loop to act. A series resistor on the inner capacitor, a larger inner capacitor, a snubber and a weaker second stage did not help. Fix: a 3 mA bleed on vdrain, 1 kohm nulling and 0.86 pF outer capacitor.
- **Bleed gate on the shared bias line** coupled vdrain into the second-stage sink and cut phase margin from 60 to 47 degrees. Fix: the bleed has its own decoupled mirror.
- **Current limit did not limit** (84 mA at 9 ohm), because a 4 um pull-up could not overcome the second-stage sink. Fix: 40 um.
- **Overshoot to 1.35 V when the pass device was released**, because the op-amp had saturated while the gate was held. Fix: vset is held low while the pass device is held and then ramps over about 1 us.
- **Low-range step overshoot of 18% with a slow tail**, from switch charge on a 40 kohm vref tap. Fix: a 100 kohm string with 2 pF tap capacitors and a faster comparator.
- **Operating point of the current-limit bench failed at 30 ohm.** That bench now uses a transient with a stepped load.
- **Limit cycle once the carrier stopped** (carrier_off, whole circuit, tt). vdrain swung from 0.37 to 1.49 V with a period near 25 ns, in both ranges, for as long as the carrier was absent. The cause was not slewing, because a four times stronger second stage made it worse. With no PA load the loop through the outer Miller capacitor, stage 1, the second stage and the pass device had -2 degrees of margin at tt (98 MHz), since the pass gate's 2.6 pF exceeded the 1.2 pF inner capacitor. The block benches broke the loop only at vfb and read 63 degrees there. Fix: a 4.7 pF inner capacitor, a lag network (10 kohm, 5.6 pF) on stage 1 and a 120 uA second stage. carrier_off at tt now settles at 0.96 V in high range and 0.500 V in low range, and the benches break the loop at both vfb and the pass gate.
- **Still open: 29 to 35 degrees at the pass-gate break with no PA load** (env_noload). A retuned inner and outer capacitor pair reached about 40 degrees but cut loaded bandwidth to 20 MHz, a pure lag-Miller reached 45 degrees with 15 MHz at ss_hot and 0.1 V, twice the bleed gave 8 degrees more, and a replica gate clamp gave 3 to 13 degrees more at a 1.7% error at 0.1 V. The transient release settles without ringing (env_release, carrier_off).
- **The 3 mA bleed stays.** At 2 mA the no-load margin at the pass gate falls by about 6 degrees. It costs about 9% of the PA's DC current at 1.0 V, drawn from vpass, which no row counts.
- **Drain supply 18 mV above env_in with the carrier on** (pa_high, tt, schematic, env_in 1.0 V): vdrain carries 117 mV of 1.95 GHz ripple from the feed coil, and the matched capacitor across the upper arm of the feedback divider passes part of it to the op-amp input. The likely cause is rectification in the input device on vfb, since its source cannot follow at 1.95 GHz, and a square law gives about A^2/(4 Vov), near the error seen once it is multiplied by 2.5 to vdrain. The same amplifier without a carrier reads 6.7 mV below env_in at 1.0 V (env_clamp, tt). Still open: a low-pass between the feedback tap and the op-amp input was not tried yet. A pole near 200 MHz would cost about 8 degrees at a 30 MHz crossover.

- **The carrier on vdrain was 79 to 123 mV** (pa_high, ss_hot to ff_cold, extracted core), from the feed coil's RF current in the pass stage's 23 pF bypass. A bypass behind a series rppd or a short line was worked out on paper and not taken, because with the pass node's 23 pF kept the series element must be well above 3.6 ohm, which drops about 0.1 V and loses about 3 mW at 30 mA. Fix: two of the four bypass capacitors return to vss through a 0.55 nH strap (a Q = 15 coil), series resonant at 2.00 GHz at tt, 1.90 GHz with the wcs capacitors and 2.10 GHz with the bcs ones. The impedance at vdrain at 1.95 GHz went from 0.60 - j2.92 to 0.52 + j0.27 ohm at ss_hot, and stays under 4 ohm at 2 f0 and 3 f0. pa_high reads 14.1, 15.5 and 32.4 mV of ripple at ss_hot, tt and ff_cold, with Pout and efficiency unchanged to 0.03 dB and 0.2 point, and env_ac and env_noload unchanged to the third digit. At ff_cold the strap resonates 8% above the carrier.
- **vdrain_error_mv measures settling, not a static error.** With the carrier on vdrain cut about five times, pa_high's error moved only from 13.9 to 12.5 mV at ss_hot. Run to 300 ns, vdrain falls from 1011.5 mV at 40 ns to 1000.4 mV at 280 ns with a time constant of about 70 ns, set by the op-amp's lag network (RL, CL), while pa_high reads it 40 to 50 ns after the carrier starts. With no carrier the static error is 0.4 mV, and with 27 mA of carrier forced into vdrain about 2 mV, of which about 1.7 mV is rectification in the clamp's feedback switch. The lag network belongs to the loop's phase budget and was not changed.
- **No low-pass after the feedback tap.** A pole strong enough to matter at 1.95 GHz would cost 5 to 7 degrees near the 20 to 40 MHz crossover, where env_noload is already short. The trap removes the carrier at its source, and the clamp's feedback switch with the op-amp's input capacitance already filters fb_div to vfb by about five times.
- **The limit from vref oscillated into a short** (env_limit, tt, schematic). With 0.15 pF on the limit node the new loop, about five times the old one's gain, rang at 24 MHz with 38 mA peak to peak. Fix: 25 kohm in series with 0.94 pF on the limit node. 50 kohm left too much gain at high frequency, and ff_cold still oscillated (56 mA peak to peak).
- **The limit comparator sat in triode at ss_bcs.** The first cut had 2/1 um hv diode loads, an 8 um pair and the input at vref/3, so the diodes' 1.0 V of Vgs put the pair's drains within 0.1 V of their sources. The offset was 33 to 49 mV and the short current stayed at the pass device's own 81 mA. Fix: a 40 um pair, 8 um diodes and the input at vref/2.
- **A 2 um sense finger beside 20 um pass fingers** made the sense ratio follow the corner (56.6 to 81.6 mA). Fix: the sense device is one whole finger, 1/120 of the pass device.
- **env_ac overstated the bandwidth at 0.1 V** (29.06 against 26.4 MHz at tt). Every level was loaded with the 39 ohm taken at 1.0 V instead of about 22 ohm. Fix: a whole-circuit staircase gives each level its own resistance.
- **The clamp comparator's offset came from its mirror, not its pair** (env_clamp, 20 mismatch samples at tt). A pair 16 times larger left the worst sample 28.5 mV over the clamp, a mirror 16 times larger brought it to 8.6 mV. Attempt 1, taken out: pair 20/1 um and mirror 16/4 um (7.2 mV, lr_clamp_sweep_mm 0.5083 V at tt). The low-range step's vdrain peak rose from 0.612 to 0.669 V, and the CI run of 3297a2c showed two costs. ACPR at ss_hot fell to 31.58 dBc (acpr1) and 41.94 dBc (acpr2), while the same model bench at ss_hot on the circuit without the larger clamp (sweep only, after the revert) gave 33.71 and 45.87 dBc, and the high-range sweep of sample 6 lost its operating point at the clamp_lo change. The comparator went back to 10/0.5 um and 4/1 um, and row lr_clamp_sweep_mm is open (0.5295 V in sample 4). A 24/6 um mirror reached 3.7 mV but peaked at 0.720 V, and a doubled tail removed the excess only by tripping 6 to 10 mV early.
- **lr_drain_cap missed at ss_cold with vref at 1.01 V** (pa_low, 0.51201 V, extracted core). pa_low read vdrain 40 to 50 ns after the carrier started, inside the loop's settling tail of about 50 ns, which adds about 5 mV at tt. Fix: pa_low runs 200 ns at a 5 ps step limit and reads the last 20 ns (0.50537 V there).

## Mismatch

All figures here are on the schematic at tt with the kit's mismatch models, 20 samples with fixed seeds.

- **Op-amp offset of 3.6 mV sigma left the lowest restorable envelope at up to 155 mV** (offset bench), against 100 mV. The closed loop multiplies the offset by 2.5, the inverse of the divider ratio, so 6.7 mV of offset moved vdrain by 17 mV. Runs with mismatch on one group of devices at a time (16 samples each) showed that the op-amp sets nearly all of it, split about evenly between the input pair and the nMOS mirror. Fix: both at four times the area and the same W/L (pair 120/1 um, mirror 32/2 um), so their Vgs and the input range are unchanged. The offset is now 1.52 mV sigma (3-sigma -4.4 to +4.7 mV) and the worst floor 63 mV. Loaded bandwidth and margin barely moved (env_ac: 28.6 MHz and 58.4 degrees at tt, 21.4 MHz and 58.7 degrees at ss_hot, 36.4 MHz and 57.2 degrees at ff_cold), and the no-load margin at the pass gate rose by 3 to 4 degrees (env_noload: 35.1, 38.2 and 33.1 degrees at tt, ss_hot and ff_cold).
- **Low-range clamp sweep peaks at 0.530 V in one sample** (env_clamp, lo_max_v), against 0.51 V, while the clamp level at env_in 1.0 V stays within 0.492 to 0.505 V. The clamp comparator's offset lets vdrain follow env_in past 0.5 V before it switches to the vref tap. Its pair is 10/0.5 um and its mirror 4/1 um, which gives about 5 mV of offset sigma at the divided node. Open: a larger comparator pair and mirror, to be checked against the low-range step and carrier_off timing.

## Whole circuit

- **Driver rail of 8.3 mW at tt, drive row missed at 9.87 mW** (pa_high, first whole-circuit run), and low-range efficiency 19.8% at tt (pa_low). Each driver's own final stage cost about 0.6 mW, more than the switch gate it drove. Fix: a smaller chain with a weaker pull-up (the switch closes near zero drain voltage, so the rising edge matters less), segment 0 at 300 um with two drivers, and segments 1 to 3 at 140 um. pa_high now reads 8.16 mW and pa_low 21.7% at tt.
- **A strongly skewed driver** gave 56 to 73% duty at ss, because the delay difference grows about 1.6 times at the slow corners. A small skew was kept.
- **Low-range efficiency at ss_hot is 17.6%, against 20%** (pa_low, whole circuit). Even with ideal 40 ps gate edges the low-range drain efficiency there is 28.5% (pa_switch, ss_hot), and a driver that spent nothing beyond the gate charge would give about 23%, so the switch and network set this, not the driver. A fixed vcas of 1.4 V gave about 0.5% more at tt, and the limiter trim is worth at most 0.2%. The real drive costs about 1.2 dB of Pout against ideal edges at ss_hot (pa_low 0.71 dBm against pa_switch 1.89 dBm), since the switch gate's 10 to 90% edges average 117 ps there (pa_high record, gate of segment 1, CI run). Open.
- **High-range Pout at ss_hot fell from about 9.6 to 9.1 dBm** with the cheaper drivers. It still meets the 9 dBm row, with little left for extraction.
- **The switch gates overshoot to 1.35 V at ff_cold**, above the 1.32 V rating of the lv devices (row lv_gate_stress). The bump is the charge that the final pMOS releases as it turns off, before the nMOS starts to pull down, and it lasts about 30 ps. Note that the rail itself is 1.32 V at ff_cold, so the gate plateau already sits at the rating and any bump at all misses the row. Attempts, all on the schematic:
  - A narrower pre-driver pMOS (8 to 6, 4 and 3 um) gave 1.350, 1.346 and 1.343 V in a driver deck at ff_cold, while the ss_cold duty ran to 59, 71 and 91%. The charge is fixed, so a slower edge hardly helps.
  - Other final-stage ratios (nMOS 24 or 32 um, pMOS 16 or 32 um) gave 1.348 to 1.353 V and moved the duty by 2 to 6%. A 10 or 25 ohm series gate resistor gave 1.350 and 1.348 V, since the bump is much faster than the gate's RC.
  - Cancelling capacitors or nodes driven from the chain's earlier stages reached 1.318 to 1.329 V, but slowed the ss_hot gate edge from 112 to 125 to 159 ps or pushed the ss_cold duty to 57%. A split final drive reached 1.331 V with crowbar current.
  - An early pull-down pMOS (2 um, gate on the first inverter), two stacked diode-connected nMOS of 5 um from the gate to vss and a 7.5 um pre-driver pMOS gave 1.3105 V at ff_cold with the limiter duty at 46.4 to 53.9%. It cost 0.05 dB of Pout at ss_hot (9.105 dBm) and lowered low-range efficiency from 17.55 to 17.22% at ss_hot and from 21.65 to 21.31% at tt (pa_high and pa_low, whole circuit). It was not taken, because the Pout margin at ss_hot is needed for extraction and the low-range row is already missed. A smaller version (1.5 um, 4 um diodes) left 1.4 mV of margin and still cost 0.2% of low-range efficiency.
  - Open. Within a CMOS driver on the 1.32 V rail the row needs either a lower driver rail at ff_cold or a rating that allows a short overshoot.
- **env_ac's operating point did not converge at 1.0 V** with the whole circuit still powered in the same deck, although the amplifier copy alone converged. The whole circuit's sources are now set to zero after its transient has given the PA's DC resistance.
- **env_ac gave no figures at ss_cold in CI.** The whole circuit's operating point failed in gmin and source stepping, and ngspice's transient fallback then stopped with "timestep too small", so the PA's DC resistance was not measured. The bench also went on to print a bandwidth and margin taken with its default load. Fix: the amplifier copy is unpowered while the whole circuit runs, the operating point of every whole-circuit bench is found by a transient with the supplies ramped over 1 us (`optran`), and env_ac prints its figures only when the resistance was measured in that run. A guess for vdrain (`.nodeset`), a larger gmin, a shunt to ground on every node and more source steps were tried first, and none of them converged at ss_cold.
- **A whole-circuit transient costs about 1.7 CPU seconds per ns at tt**, about twenty times the switch bench, because the device count is about twenty times larger. A longer time step did not help, since the edges set the step. Whole-circuit benches are 30 to 150 ns long. The run from cold (2.56 us) uses a 10 ps step and saves three nodes, and takes about 230 CPU seconds at tt.
- **Stronger final stage not taken.** n 22 um and p 34 um (pre-driver n 5, p 9 um) gave 121 and 86 ps edges at ss_hot, and with the retuned network 9.64 dBm and 41.0% there (schematic), but 8.80 mW on the drive row at tt with the extracted gate wiring still to come. A split pre-driver saved nothing, and n 24, p 40 um ran over 9 mW at tt.
- **Margin regained, on the schematic and extracted.** With the retuned network and the range law, pa_high at ss_hot reads 9.42 dBm and 40.4% on the schematic and 9.60 dBm and 45.6% on the extracted core (was 9.15 dBm and 36.9%, schematic). The schematic misses the 9.5 dBm aim by 0.08 dB; the extracted core, which the row binds, clears it.
- **Low-range efficiency at ss_hot on the schematic is still short of 20%**: 19.7% (pa_low, schematic, was 17.6%), while the extracted core reads 21.8% and meets the row. The driver rail takes about 2 mW against 1.3 mW out, and the two drivers of segment 0 spend about as much on their own devices as on the switch gate. A 360 um segment 0 gave about 0.15 point on the scratch deck, a cascode gate at 1.2 V in low range 0.1 point.

## Drawn switch core

- **M2.b on every cascode stripe, 616 errors** (KLayout deck, first cut). With a 0.45 um gate the kit's generator runs each source and drain Via1 stripe over the full finger, which leaves its Metal2 0.15 um from the gate strip. Fix: the cascode's vias cover 90% of the finger.
- **M3.f at the centre line of every cascode and switch, 8 spaces** (rule Mn.f, space beside a line wider than 10 um). The two Metal3 plates that take a device's drain and source stripes to their bands stood 0.3 um apart, and both are wider than 10 um over runs of 29 to 64 um, where the rule asks 0.6 um. The kit's KLayout deck runs Mn.f but reports no space between two separate shapes, so signoff's DRC passed it. Fix: the plates stand 0.6 um apart, the Via2 cuts start 0.1 um inside them (each cascode stripe keeps four of its five cuts, each switch stripe its two), and `make layout` checks Mn.f on Metal2 to Metal5 with `tools/wide_space.py`.
- **The extracted core is more efficient than its schematic.** At ss_hot, pa_high gives 9.66 dBm and 42.5% with the extracted core against 9.44 dBm and 36.8% with the schematic, and pa_low gives 20.88% against 18.41% (eff_pct). The wiring does not explain this. The schematic with all 35 extracted capacitors added gives 16.86% in pa_low, and one with 0.39 pF added at the drain (what extraction adds there, switch off, small signal at 1.95 GHz) gives 18.91%. The cause is the device form. The schematic with only its four cascodes written as 76 single fingers gives 22.83%, and the extracted core without its capacitors 22.39%. In a small-signal run at ss and 85 C, one 380/0.45 um sg13_hv_nmos with ng=76 shows 36 ohm of gate resistance at 1.95 GHz and 0.64 pF of gate capacitance in saturation, against 0.76 ohm and 0.79 pF for 76 fingers of 5 um. The lv switch shows the same gate resistance in both forms, but 26% less gate capacitance as one ng=56 device. Which form is nearer the silicon is open. Sizes tuned on the schematic carry this bias.
- **The extracted core costs about six times the CPU time** of its schematic in a whole-circuit run (pa_high at ss_hot 314 against 52 s, pa_low 293 against 52 s), because extraction writes every finger as its own device (642 against 19). The run from cold, about 230 s on the schematic at tt, would then be near its 30 minute limit. Open.
- **The limiter bench stopped at its first step at ss_hot on the extracted core** (CI run, "timestep too small" on the branch of the ideal cascode-gate source). The cause is probably the first step of the drain coupled through the extracted gate-drain capacitance into that source, which nothing damped. Fix: the bench holds vcas through 100 ohm and 10 pF, as cas_bias holds it through its decoupling; the limiter rows then read 50.3 to 51.6% duty at ss_hot and 53.2 to 53.6% at ss_cold.
- **CI took 3665 s on 8 cores**, above the 30 minute aim, once the whole-circuit benches carried the extracted core. env_step (five runs of about 1370 s with every core loaded), power_up (about 1200 s a corner) and pa_high (eight runs of about 700 s) cost the most. Open.

- **Whole-circuit benches on the extracted core cost five to six times their schematic runs**, because Magic writes each of the 642 fingers of the core as its own device. Every finger of a device lies on the same four nets in a capacitance-only extraction, so equal fingers (same model, nets, width, length and junction areas, with drain and source taken in either order) fold exactly into one instance with m. Fix: make fold writes the folded netlist (30 MOS instances and the shunt capacitor, every capacitor and instance parameter kept) and the configurations sign off on it through the cell's extracted key. pa_high on the same machine, loaded by other runs:

  | figure | tt unfolded | tt folded | ss_hot unfolded | ss_hot folded |
  |---|---|---|---|---|
  | Pout (dBm) | 11.0385 | 11.0385 | 9.6008 | 9.6008 |
  | drain efficiency (%) | 49.4933 | 49.4934 | 45.621 | 45.621 |
  | driver rail plus op-amp (mW) | 8.76229 | 8.76229 | 6.4682 | 6.4682 |
  | ngspice CPU time (s) | 364 | 61 | 372 | 61 |

  The CI run of f5cccd5 on the folded core took 1186 s from the build to the datasheet, against 4495 s for the unfolded core in the CI run of f4820de. The fold must keep pre_layout=0 on every line. The kit's MOS parameters take their fringe capacitance (cfrw) and overlap lengths from pre_layout, so without it the pre-layout estimates come back on top of the extracted wiring.

## Model and ACPR

- **ACPR1 missed at the slow corners** (model bench on the extracted switch core, 768-chip record): 32.29 dBc at ss_hot and 32.09 dBc at ss_cold against 33, with 34.86 dBc at tt and 36.28 dBc at ff_cold. The first attempts acted on the cascode bias below 0.5 V, where vcas sat on its floor:
  - A fixed vcas of 1.8 V gave 12.7 degrees at tt (pa_switch, schematic) but cut low-range efficiency to about 24%, and vmod is only 1.65 V at the slow corners.
  - The range-aware floor (1 kohm under the floor diode in high range) read 11.3 degrees at ss_hot on the schematic core with four decoupling capacitors (pa_switch). With the two that were kept the extracted core read 20.6 degrees (pa_switch) and 21.5 degrees (model bench), so the schematic does not predict the extracted AM/PM.
  - Four cascode-gate decoupling capacitors in place of two gave 31.94 dBc and 22.1 degrees at ss_hot (model bench, extracted core).
  - R5 under the floor diode at 1.6 kohm gave 32.75 dBc and 21.0 degrees at ss_hot, and at 3 kohm 33.25 dBc at ss_hot but 32.42 dBc at ss_cold (model bench, extracted core).
- **The upper half of the envelope set ACPR1, not the lower.** At ss_hot the phase moved 13.4 degrees from 0.5 to 1.0 V and 9 degrees from 0.1 to 0.5 V (figures of the design review of the drawn core, finding W1, worked on the model tables of a CI run). Holding the phase at its 0.5 V value above 0.5 V gave 41.1 dBc at ss_hot and 39.4 dBc at ss_cold, and holding it below 0.5 V gave only 33.3 and 33.8 dBc. The envelope path's delay and bandwidth cost about 0.6 dB. The attempts below act on the phase from 0.5 to 1.0 V (am_pm_upper_deg), and each was first judged on the model bench's PA sweep at ss_cold, then ss_hot. Until the sweep was driven through the limiter (see below) it read about 1.5 dB optimistic, so the step figures compare like with like and the final figures come from the whole bench.

  | attempt | am_pm_upper (deg) ss_cold / ss_hot | ACPR1 (dBc) ss_cold / ss_hot | Pout, drain eff. at 1.0 V, ss_cold | drain eff. low range 0.5 V, ss_cold | taken |
  |---|---|---|---|---|---|
  | none (sweep with pass_stage, ideal carrier) | 10.25 / 11.04 | 32.36 / 32.73 | 10.63 dBm, 50.5% | 38.3% | |
  | carrier trap on vdrain | 9.11 / 9.68 | 33.70 / 34.18 | 10.60 dBm, 50.1% | 37.8% | yes |
  | one vcas floor of 1.15 V in both ranges, tap 0.95 (0.9 in low range when taken) | 6.88 / 5.81 | 35.35 / 33.56 | 10.64 dBm, 50.4% | 37.8% | yes |
  | cas_bias on a pumped rail, divide-by-eight doubler | 5.58 / 8.64 (high-range sweep alone) | not reached | 10.61 dBm, 48.8% | 38.0% | no |
  | hv cascode 25% wider, with the one-floor law | 6.75 / 5.74 | 36.45 / 34.60 | 10.75 dBm, 49.5% | 35.9% | no |
  | the two taken, sweep through the limiter (whole model bench) | 6.74 / 6.38 | 35.73 / 33.71 | 10.37 dBm, 50.5% | 37.9% | |

  lr_eff (pa_low at ss_hot, extracted core) read 21.79% before the levers, 21.74% with the trap alone, 21.72% with the one-floor law alone and 21.75% with both in the CI run of f5cccd5. It was not run for the pumped rail or the wider cascode.

  With the two levers taken, the phase from 0.5 to 1.0 V fell from 10 to 11 degrees to 4.5 to 6.7 degrees at every corner, and ACPR1 reads 35.34, 33.71, 35.73 and 35.33 dBc at tt, ss_hot, ss_cold and ff_cold (model bench through signoff sim, extracted core). The row is met at every corner. The aim of 35 dBc is missed at ss_hot by 1.25 dB. At ss_hot the lower half now sets ACPR1: holding the phase at its 0.5 V value below 0.5 V gives 37.6 dBc, above 0.5 V 35.8 dBc, and everywhere 39.8 dBc. Most of it lies between 0.1 and 0.2 V (6.7 degrees), where the cascode sits in triode on its floor.
- **A charge pump for cas_bias did not fit the drive row** (lever on a pumped rail, extracted core). A doubler clocked at 1.95 GHz did not pump within budget, because with a vdd swing the hv switches barely turn on and the lv drivers cost 0.4 to 1.25 mW. Divided by eight, the pump reached 1.96 V at ss_cold and 2.44 V at ff_cold and cut the upper phase slope to 5.6 degrees at ss_cold, but drive_power read 9.23 mW at tt against 9 mW, because the row counts vmod as well as vdd, and the whole sweep found no operating point at ss_cold with the dynamic divider at rest. Not taken.
- **An ideal 2.4 V rail for cas_bias with the law kept** gave 7.96 degrees from 0.5 to 1.0 V at ss_cold, but cost 1.7 points of drain efficiency at 1.0 V and 1.8 points at 0.5 V, because the floor rose with the mirror's larger Vsd (scratch sweep, extracted core).
- **A higher vcas ceiling within vmod is worth little.** Doubling the cascode-bias mirror at the same current raised vcas at 1.0 V by 4 to 8 mV, worth 0.1 dB, because the follower conducts on the peaks of the ±90 mV carrier ripple on vcas (model bench sweep, ss_cold and ss_hot, extracted core).
- **The high-range floor at 600 and 400 ohm** gave 32.42 and 32.66 dBc at ss_hot (model bench sweep, extracted core), because the flat part of the law moved into 0.4 to 0.6 V where the envelope spends much of its time. A floor near 1.0 V gave 33.39 dBc against 33.55 dBc at 1.15 V, as the lower half steepened. A tap of 0.99 gave 0.2 to 0.3 dB more than 0.95 but raises node x at ff_cold by about 0.09 V, and was not taken.
- **A wider hv cascode flattens the lower half.** 25% and 50% wider gave 1.1 and 2.2 dB at ss_cold, with the upper slope moving by only 0.2 and 0.7 degrees, and cost 1.6 and 3.8 points of low-range drain efficiency (model bench sweep, extracted core, a parallel device beside the folded core). Not taken, because it needs the core redrawn and eats the lr_eff margin at ss_hot.
- **Neither the lv switch nor C1's linear share sets the slope.** A 25% wider lv switch gave -0.05 dB, and 0.3 pF more or less cap_cmim, with Lf retuned, moved the upper slope by under 0.1 degree (model bench sweep, ss_cold, extracted core).
- **A 0.95 tap let the forced-rest current overshoot** (carrier_off, ff_cold, extracted core, row forced_rest_current). With the one floor and the cascode-bias tap at 0.95 of vdrain, the pass current 20 to 30 ns after the limiter output is forced high read 81.38 mA against 80, where the 0.9 tap reads 79.10 mA. The figure is the overshoot of the envelope loop's response to the load step: vdrain falls to 0.12 V, rises to 0.59 V at 370 ns and settles at 0.50 V and 69.9 mA by 450 ns, while the current limit has not yet acted. A sense device 5% wider, a sense path twice as strong, and a smaller limit-node capacitor each left it within 0.2 mA. A 0.9 tap in both ranges gave 79.10 mA but cost 0.4 dB of ACPR1 at ss_hot (33.32 dBc, model bench). Fix: the bench forces the rest in low range, so the 0.95 tap is kept in high range alone. A 38 kohm resistor under the lower leg lifts the tap, and an lv nMOS on clamp_lo shorts it in low range, where the tap stays at 0.9 and the current reads 79.12 mA.
- **The one-floor law costs at the fast corner.** ACPR1 at ff_cold fell from 37.3 to 35.5 dBc and ACPR2 by 2 to 3 dB at the slow corners, and the Vout/Vdd spread rose to 11 to 13%, because the lower threshold puts vcas lower at mid envelope there. Accepted, since every row keeps its margin.
- **The model bench cost 18 to 25 CPU minutes a corner** on the unfolded extracted core (staircase 550 to 807 s, each PA sweep 243 to 392 s). Fix: the folded core (see "Drawn switch core"). With points every 0.1 V and the sweeps driven through the limiter, the bench took 246 to 360 CPU seconds a corner in the CI run of f5cccd5. At ss_cold, before the sweeps carried the limiter, it took 310 s: staircase 112 s, high-range sweep 49 s, low-range sweep 24 s and the model on the 10 ms frame about 80 s. A 2 ps step limit in place of 5 ps changed Pout by 0.02 dB and phase by 0.2 degrees for 40% more CPU time, so 5 ps was kept.
- **An ideal carrier in the PA sweep read 0.4 dB and 3 degrees off the whole circuit.** With the sweep's ripple matched to the staircase's within 6%, the model still read 0.40 dB above the staircase at 1.0 V and 3.00 and 3.07 degrees of relative phase off it at tt and ss_hot (model bench, extracted core), and row model_phase failed. The sweep drove pa_core from an ideal 40 ps square wave, while the whole circuit drives it from the limiter. Fix: the sweep drives pa_core through rf_limiter from a 50 ohm sine at 0 dBm. At ss_hot the errors fell to 0.02 dB and 0.10 degrees, and ACPR1 fell by 1.3 dB, because the ideal carrier had hidden part of the AM/PM.
- **A stiff drain source in the PA sweep hid the AM/PM of the whole circuit.** With vdrain from an ideal source the model's phase spread was 2.1 degrees against 6.8 degrees in the whole-circuit staircase (tt, schematic), because the carrier ripple on vdrain was gone. Fix: the sweep feeds vdrain through 20 nH in parallel with 50 ohm into copies of the pass stage's capacitors.
- **The test signal's crest factor was 4.93 dB** over 768 chips, peak over rms of the envelope, against the specification's "near 5.7 dB". Fix: one 10 ms frame of 38400 chips, which gives 5.31 dB peak over rms and 5.66 dB peak over the mean envelope. Both are printed. QPSK with this pulse does not reach 5.7 dB peak over rms, and the signal is not shaped to reach it.
- **The sweep's carrier ripple was not the circuit's.** Two bypass capacitors and a 4.7 pF capacitor gave 134 mV of ripple at 1.0 V against 79 mV in the whole circuit at ss_hot, and tables 0.4 dB high. Fix: a copy of pass_stage itself on vdrain, with the pass device held conducting through 2 kohm. At ss_cold on the extracted core the sweep reads 89.3 mV at 1.0 V and 43.9 mV at 0.5 V against 87.9 and 43.8 mV in the staircase (model bench). AM/PM reads 20.1 degrees and ACPR1 32.36 dBc there on the 10 ms frame.
- **A frame at 16 samples a chip gave lopsided ACPR.** At ss_cold the same tables read 30.70 dBc on the upper side and 35.18 dBc on the lower (model bench, 61.44 MHz), against 33.24 and 32.35 dBc at 64 samples a chip. The envelope's linear interpolation and the fractional delay are too coarse at 16.3 ns a step. Fix: 64 samples a chip, which costs about 80 s of Icarus on the whole frame.
- **ACPR1 at ss_hot with the driver rail at 1.32 V was 33.09 dBc** (row acpr1_vdd_high, model bench fitted on the extracted core at that corner, signoff sim of 15db2a8), 0.09 dB over the row, where ss_hot keeps 0.71 dB. The Vout/Vdd spread grew from 11.8 to 16.5% and AM/PM by 0.4 degrees. Split with the model's ACPR stage (`python3 -m cupric_polar.model_pd stage`) on that run's tables, one edit to the high-range table at a time: flat phase 37.48 dBc, amplitude proportional to vdrain 34.72 dBc, phase held at its 0.5 V value below 0.5 V 36.04 dBc and above it 34.71 dBc. AM/PM below 0.5 V is the largest part, and the driver rail moved the amplitude: against a scratch sweep at 1.08 V (below), the gain at 1.0 V is 11.5% higher and at 0.2 V 5% higher. Where vcas is high the lv switches carry most of the on-resistance, and their share follows the gate swing, while at low envelope the cascode on its floor dominates.
  Scratch runs of the model bench's high-range sweep deck alone on a copy of the circuit (extracted core, ACPR from a NumPy copy of the model's equations, which reads about 0.15 dB under the model in Icarus) ranked the levers:

  | high-range cascode bias (scratch) | ACPR1, ss_hot at 1.32 V | ACPR1, ss_cold |
  |---|---|---|
  | as built, floor 1.15 V, tap 0.95 | 32.95 dBc | 35.47 dBc |
  | the limiter's offset current held at its 1.08 V value (duty 48.0 to 49.4%) | 33.02 dBc | not run |
  | vcas held 30 mV under vmod (ideal source) | 34.94 dBc | 34.35 dBc |
  | floor raised to 1.46 V and to 1.56 V (resistor under the floor diode) | 33.39 and 34.22 dBc | 33.17 and 33.39 dBc |
  | law 0.2 V higher over the floor, floor kept (ideal source) | 34.45 dBc | 35.52 dBc |
  | 455 ohm in the follower's source, high range only (attempt 1) | 34.02 dBc | 34.94 dBc |

  A higher vcas at low envelope helps the hot corner and costs the cold one, while a law lifted over the middle of the envelope helps both. The high range therefore gets a follower of its own with rppd in its source and a floor diode of its own, and clamp_lo selects one path through an inverter on vdd, so the low-range law moves by under 25 mV. The low-range path's switch is an hv nMOS, because while it is off its drain rises to vcas less a threshold (1.30 V at ff_cold with a 20 um lv switch).
  - Attempt 1, 455 ohm (commit 160f244), not kept. The CI run of b321946 read ACPR1 34.18 dBc at ss_hot with vdd at 1.32 V, 34.42 at ss_hot, 37.00 at tt, 35.22 at ss_cold and 38.13 at ff_cold, with every binding row met and node x at 1.240 V at ff_cold (row x_stress). The predistorter, trained at tt, then fell under its 45 dBc aim at the other corners (acpr1_pd 42.55, 43.75 and 43.98 dBc at ss_hot, ss_cold and ff_cold, against 46.59 dBc at ss_hot in the CI run of f06cab6). The lift moves the slow corners' gain more than the typical corner's, because their cascode has less overdrive, so the tt table sits further from their curves: relative to 1.0 V, the ss_hot gain stood 0.25 to 0.32 dB off the tt gain from 0.1 to 0.6 V in the tables of that run, against 0.05 to 0.17 dB in scratch sweeps of the circuit before.
  - Attempt 2, taken: the resistor traded against the predistorter's aim. Scratch runs as above, with acpr1_pd from the model's own predistort and model runs on banks that predistort.py trained on each scratch tt sweep (they give the CI's 42.55, 43.75 and 43.98 dBc for 455 ohm):

    | high-range follower | ACPR1, ss_hot at 1.32 V | acpr1_pd, ss_hot, ss_cold, ff_cold |
    |---|---|---|
    | 455 ohm in the source | 34.05 dBc | 42.55, 43.75, 43.98 dBc |
    | 455 ohm, floor kept at 1.15 V | 33.83 dBc | 43.67, 43.96, 44.12 dBc |
    | 60 um follower, no resistor | 34.35 dBc | 42.24, 42.32, 44.58 dBc |
    | 325 ohm | 33.84 dBc | 43.58, 45.11, 44.89 dBc |
    | 229 ohm | 33.65 dBc | 44.44, 46.10, 45.86 dBc |
    | 164 ohm | 33.49 dBc | 45.04, 46.62, 46.35 dBc |
    | 138 ohm, rppd 2 by 0.8 um (taken) | 33.42 dBc | 45.27, 46.86, 46.55 dBc |

    Every row that held before the change, the predistorter's aim among them, holds with 138 ohm. The lift is 40 to 70 mV, and ACPR1 at ss_hot with vdd at 1.32 V gains about half a dB. The CI run of 4f1bdd7 read ACPR1 33.55 dBc there, 34.04 at ss_hot, 35.87 at tt, 35.72 at ss_cold and 36.07 at ff_cold, acpr1_pd 45.29, 46.85 and 46.54 dBc at ss_hot, ss_cold and ff_cold, and node x 1.199 V at ff_cold (model bench and pa_high, extracted core).

## Predistortion

- **phase_pd taken straight from the block missed the drain by the loop's delay.** The envelope code is advanced by the group delay, half a DAC sample and the block's latency (48.17 ns at tt), so the block's phase output is early against vdrain by the DAC's half sample and the envelope amplifier's group delay. Added as it comes, it cost about 2.2 dB of ACPR1 at tt (model_align, 2.5 ms slice). Fix: phase_pd is held one DAC sample, as the envelope code is, and delayed by the typical group delay. The sweep of that delay then peaks 0.07 ns from the computed one.
- **The phase delay sweep read flat in steps of one model sample.** The bench sampled the held phase at single model points, so delays under 4.07 ns moved nothing. Fix: the held phase is averaged over each model step, which resolves fractions of a step.
- **model_align failed to compile in its run folder.** Icarus was given a path relative to the folder it ran in. Fix: absolute folders. Icarus also looks in the current folder before any -I folder for an include, so a retrained table's folder is given first and the RTL is compiled where no reset-contents file lies.
- **ss_hot's best advance lies 1.45 ns after the computed one** (model_align, 2.5 ms slice), worth 2.8 dB of ACPR1 there (49.25 against 46.44 dBc), because its group delay is 9.32 ns against 7.48 ns at tt. The advance is one host setting for every part, so it stays at the tt figure, and acpr1_pd at ss_hot (46.59 dBc) is judged with it. Not changed.
- **env_clamp's operating point still comes from ngspice's transient fallback** in three of its 32 runs (tt at vref 0.99 V, tt sample 4 and ss_cold at vref 1.0 V). Nodesets on the comparator, its bias core, vdrain, the loop nodes and the level-shifter latches, and itl1 of 1000, each only moved which runs fell back, and one made a sample lose its high-range figures. They were taken out. The bench instead prints the clamp comparator's output at the first point of each sweep, where it must be low, and rows clamp_start_lo, clamp_start_hi and clamp_start_hi_mm hold it under 0.1 V. It read 4.5e-12 to 8.5e-9 V at the four corners and every sample (signoff sim, schematic), so every sweep starts resolved.

## Range controller

- **A power-up in ngspice on the kit's standard cells is slow.** The gate netlist alone took 787 CPU seconds for 11 us of clock at tt, and the whole circuit with it is slower still. The counted waits were cut from 256 and 16 cycles to 160 (5.21 us, over the 5 us bias row) and 10 (326 ns, over the 300 ns the clamp needs, since carrier_off reads vdrain below 0.51 V 250 ns after clamp_lo), and the run's step is left to the error control with a 1 ns limit, because a 20 ps limit before the carrier would have cost about half a million steps.
- **range_change did not finish with the cells on transistors.** Its one run at tt (0.85 us of carrier after the controller's 6.9 us power-up, signoff sim) stopped at its 120-minute limit. With the carrier on, every 5 ps step evaluates the 2500 transistors of the standard cells as well as the extracted core, so the cells cost about as much as the amplifier. KLU in place of the default solver cut the cells' own 2 us power-up run by 11% (477 to 423 CPU seconds on a loaded machine), too little to bring the run into CI. The fix that followed is the next note.
- **The range change under the controller's standard cells never finished** (range_change, tt). 2500 transistors of logic beside the extracted core took more than two CPU hours. Fix: the routed gate netlist runs in Icarus through d_cosim, and the power-up is counted with the carrier off, which takes about 47 s of the run.
- **XSPICE lowered trtol to 1 for the whole circuit.** Any A device makes ngspice reduce trtol, which would hold the analog at a far smaller step than the other whole-circuit benches take. Fix: `set xtrtol=7` in the deck.
- **Icarus under d_cosim took a cell model as its top.** ivlng takes the first root module, and uncompiled cell modules are roots too. Fix: compile with `iverilog -s range_ctrl_cosim`.
- **The clock passed through an unknown level into the cell flip-flops.** An adc_bridge with in_low below in_high leaves a band that reads as X, and the kit's flip-flop models latch it. Fix: one threshold at vdd/2.
- **vdrain rises when segments 1 to 3 go off** (range_change, 0.543 V at tt and 0.548 V at ss_hot against 0.51 V, extracted core). Split from the tt record with a one-period moving average: the settled supply is 0.4993 V, the turn-off adds 34.4 mV of period-averaged step and the carrier ripple 9.6 mV at that moment. The step peaks 1.7 ns after the edge and is gone in about 6 ns, far faster than the 25 MHz envelope loop, so it is the feed coil's current charging vdrain. From 20 ns on vdrain reads at most 0.509 V, the settled supply plus one segment's ripple, which leaves under 1 mV of the cap for any step. Open row range_low_vdrain.
  - Attempt 1, not taken: the controller turned segments 3, 2 and 1 off one per clock (RTL in d_cosim, range_change at tt, 1416 CPU s). The steps were 7.8, 10.5 and 16.3 mV, the last (two segments to one) the largest, and the loop settled between them. lo_vdrain_max_v fell to 0.5249 V, still a miss, and a power-down or range request during the shed waited about 65 ns more. With three or four segments on, the ripple alone already lifts vdrain to 0.511 to 0.513 V, so no turn-off order can meet the row as measured. A lower low-range clamp level with pout_low checked, or less ripple and step on vdrain, are the levers left.
- **The power-down lifts vdrain to 1.44 V at tt and 1.41 V at ss_hot for about 20 ns** (range_change). The controller turns every segment off while the clamp is still released, so the load is dropped at 1.0 V, and clamp_lo follows one cycle later. The drain peaks at only 2.0 V, since the switch is off. Not changed. Asserting clamp_lo first and turning the segments off after the drain wait, as the change to low range does, would remove it.

## CI time

- **The planted Miller-capacitor fault gave no figure** (CI run of 28924b9, faults). With the op-amp's compensation capacitor four times too large, the model bench's AC deck found no operating point at 0.1 V: gmin and source stepping failed and ngspice's transient fallback stopped with "timestep too small", so acpr2_tt had no value and the fault was not shown caught. Fix: the AC deck finds each operating point by a transient with the supplies ramped over 1 us and held to 3 us, as the whole-circuit decks do. The three levels read the same vdrain as before at tt (0.1004, 0.500067 and 0.999845 V), and the patched copy reads acpr2_tt 38.94 dBc against 43 (signoff sim at tt; 47.99 dBc without the fault).
- **CI took 3536 s on 8 cores** (run of 28924b9) against 40 minutes: spec check 2654 s, planted faults 697 s. Run by run, with every core loaded, pa_low took 4310 s (16 runs), range_change 3059 s (two), power_up 2282 s, env_step 1857 s, env_ac 1726 s, the model bench about 720 s a corner (run one deck after another), pa_high 1204 s and carrier_off 831 s. signoff starts runs in row order with the locked rows first, so range_change began 907 s in and ended the spec check. Each bench was cut apart from the others and checked by a single-bench run at tt against the figures of that CI run:
  - pa_low loads vdrain with 43 ohm, about the PA's DC resistance, through the operating point and drops it as the carrier starts. vdrain no longer creeps for 200 ns: at tt it stays within 0.1 mV of its 200 ns value from 30 ns on, at ss_hot and ff_cold within 0.2 mV over 80 to 100 ns, so the run lasts 100 ns. Its run at vref 1.00 V named by `at` repeated the bench's own run and was dropped; lr_drain_cap holds the bench's own and lr_drain_cap_vref the two ends.
  - env_ac takes the PA's DC resistance from pa_core on a stiff drain supply, 63 ns, instead of a whole-circuit staircase of 90 ns that also carried the envelope amplifier's copy (a dead copy cost as much as a powered one, 108 against 69 CPU s for 30 ns without it). 216 CPU s at tt, env_bw 26.72 against 26.68 MHz.
  - power_up and carrier_off run most of their time with the carrier off, under a step limit of 20 and 10 ps. power_up now has a 1 ns limit, as range_change, and the truncation-error control still holds the step near 5 ps under the carrier: 178 against 601 CPU s, with the same drain peak (2.1837 V) and vdrain peak (1.0258 against 1.0259 V). carrier_off has 0.1 ns: 61 against 202 CPU s, its rows' figures within 0.02 mA and 0.1 mV; a 1 ns limit moved the mean vdrain after the carrier stops by 10 mV.
  - env_step has a 5 ps step limit, as the model bench's staircase: restored_db 15.124 against 15.132 dB, and 50 ns of it took 89.5 against 147 CPU s with 2 ps.
  - The range change under the controller is three runs from the same host include, so that they take three cores at once: range_change (high range to low), range_return (powered up in low range, then back to high) and power_down (from high range, 84 ns into the carrier). At tt they read the same figures as the one run (0.5431 V in low range, Pout 10.96 dBm after the return, clamp wait 325.5 ns) in 776, 714 and 670 CPU s, where the one run took 1738 s in the CI run; a first split into two runs still took 1328 s for its range changes, and range_change alone would then have ended the spec check.
  - The model bench runs its staircase beside the sweeps, the fit and the model's ACPR in Icarus, so that a rerun at one corner (a planted fault's) ends with the staircase.
  The CI run of 5cf8230 with all of these took 1166 s on 8 cores: spec check 904 s, planted faults 170 s. The three range-change runs took 389, 357 and 305 CPU s at tt, the model bench 307 to 439 s a corner, and pa_low 775 s over its 12 runs.
- **pa_high read vdrain 13 to 22 mV above env_in** (CI run of 28924b9, every corner), which design review V3 took for a DC error. It was the envelope loop's settling tail inside pa_high's window of 40 to 50 ns: the carrier's start steps the PA's load onto a loop that had settled without it. Fix: pa_high loads vdrain with 42 ohm, about the PA's DC resistance at 1.0 V, through the operating point and drops it within 1 ns as the carrier starts. vdrain then reads 0.5 mV above env_in at tt and 0.1 mV at ss_hot, and Pout 10.93 and 9.52 dBm, 0.13 and 0.10 dB under the CI run (signoff sim, extracted core); hr_pout_1k reads 10.87 and 9.48 dBm.

## Second band

- **The carrier printed with six digits.** ngspice's `echo` of a vector prints 6 significant digits, too few to tell 1747.5 MHz runs apart reliably. Fix: the decks `print carrier_hz`, which gives 11 digits.
- **`signoff sim --at carrier=...` multiplied pa_low's vref runs.** The option adds the carrier to every row of the bench. Fix: the rows name the carrier alone, and runs are made without `--at`, so pa_low's vref runs stay at 1.95 GHz.
- **vdrain_z's off-state copy of pa_core sat at 0 V** in place of about 1.94 V, because the source that shifts its bias had its polarity reversed. A check deck with a known resistor and capacitor caught it before any recorded run. Fix: the bias shift and the current sense are separate sources.
- **The drain supply for both bands and the loop's no-load margin did not fit together yet** (design study on a copy of the circuit, not taken; signoff sim runs, schematic envelope amplifier, extracted switch core). A Band III trap (three 5.8 pF cap_cmim with a 0.45 nH strap, 1.80 GHz) beside the Band I trap, with CB3 and CB4 at 4.7 pF returning through about 6 ohm of rsil, brings vdrain to 0.48 to 0.78 ohm across Band III, 0.48 to 0.59 ohm across Band I and at most 5.6 ohm at the harmonics at every corner (own AC deck), but puts 40.5 pF on vdrain against 25.3 pF and costs about 8 degrees of no-load margin (24.8 degrees at ff_cold). A search over the cap corners asked 37 to 40 pF for every corner.
  - Attempt 1: that set with CM2 5.4 pF, RZ 0.5 kohm, RL 7.5 kohm and a 7.5 mA bleed reached env_noload_pm 46.8 to 50.8 degrees at every corner with env_bw 16.3 to 28.7 MHz, but forced_rest_current read 82.35 mA at ff_cold against 80, since the bleed adds to the pass current, and the model bench at ss_hot failed its fit (7.16 dB magnitude error at 0.1 V).
  - Attempt 2: attempt 1 with the sense resistor 5% shorter lowered the limit to 69.2 mA at ff_cold, but forced_rest_current stayed at 82.36 mA, because it is the feed plus the bleed.
  - Attempt 3: today's bypass with CM2 5.4 pF, RZ 0.5 kohm, RL 5.6 kohm and CM1 0.73 pF reached 45.6 to 50.7 degrees, but env_bw at ss_hot fell to 16.1 MHz and acpr2_pd at ss_hot to 49.51 dBc against 50.
  Every lever trades the loaded bandwidth at ss_hot (set at 0.1 V) against the no-load margin at ff_cold (set at 0.5 and 1.0 V). With 40.5 pF and the 3 mA bleed the best sets gave 42.3 degrees at 14.3 MHz and 39.7 degrees at 15.5 MHz. Open (drain_supply_design, env_noload_pm).
