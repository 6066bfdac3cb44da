# cupric-polar

cupric-polar is a drain-modulated class E power amplifier for the 1.95 GHz UMTS uplink (1920 to 1980 MHz) on IHP SG13G2. It restores the envelope by envelope elimination and restoration: a limiter turns the phase carrier into a square wave that switches a cascoded nMOS, and an envelope amplifier sets the drain supply vdrain from 0.1 V to 1.0 V, since every voltage of the class E load network scales with it. Two ranges are programmable. High range drives all four switch segments, and low range drives segment 0 alone, holds the others off so that the shunt capacitance stays tuned, and caps vdrain at 0.5 V.

This revision is the whole specification: the circuit at transistor level with its switch core drawn in Magic and extracted, the range pins with their controller in standard cells through the kit's stock OpenROAD flow, a real-number SystemVerilog model fitted at every corner with ACPR computed from it, and a datasheet (`doc/datasheet.md`) that CI writes from its own run. Every analog bench runs at all four corners, and the benches that hold the switch core simulate its extracted netlist, with the equal fingers of each device folded into one instance. The rows still unmet are listed in `signoff/pending` with their best figures.

## Block diagram

```
 vdd 1.2 V: rf_limiter, seg_predriver, switch_core final stages     vmod 1.65-1.95 V: bias, opamp, clamp, cas_bias
                                                                                        vpass = vmod
             +------------------ switch_core (drawn) ------------------+                    |
 rf_in --[rf_limiter]--+--[seg_predriver x2]--pre0a,b--|--[final x2]--gate0--[seg 0, 300 um]--+ x (strap)  [pass_stage]--+-- vdrain
 (50 ohm)              +--[seg_predriver x3]--pre1..3--|--[final x3]--gate1..3--[seg 1..3]----+  env_in --[clamp]--[opamp]   |
 [range_ctrl]--seg_en--'                               |                 drain --+--[shunt cap]  vref   [bias]            (Lf)
                                                       +------------------------|----------------+                           |
                                              vcas <--[cas_bias]<-- vdrain, clamp_lo             +---------------------------'
                                                                                 '--[C0]--(Ls)--+-- rf_out (50 ohm)
                                                                                               (Lo)
```
The range controller `range_ctrl` takes range_hi, en_req, clk and rst_n from the host and drives seg_en[3:0] into the pre-drivers' NAND gates, and clamp_lo, en and pass_en into the bias block, which shifts them to vmod for the clamp, the cascode bias and the pass device.

The leaves are xschem schematics in `xschem/`, switch_core is also drawn by `layout/switch_core.tcl`, and the levels above them (`pa_core`, `env_amp`, `polar_analog`, `cupric_polar`) are SPICE in `spice/`. The build netlists each leaf with xschem into `build/netlist/`, and `tools/fold_extracted.py` writes the core's extracted netlist with its equal fingers folded into `build/layout/switch_core_folded.spice`.

| cell | contents |
|---|---|
| rf_limiter | 50 ohm rppd termination, cap_cmim coupling, nMOS common-source stage with rppd load and feedback bias, a self-biased slicer with a small pMOS offset current so that the output rests low without a carrier, two inverters |
| seg_predriver | NAND2 of the carrier and seg_en, then inverters n1.5/p3 and n4.5/p8; five of them, two on segment 0 |
| switch_core (drawn) | the four segments, sg13_lv_nmos (300 um for segment 0, 140 um for 1 to 3, L 0.13 um) under 380 um sg13_hv_nmos cascodes (L 0.45 um) with their sources strapped; the 1.07 pF cap_cmim shunt capacitor on the drain bus; the five final stages (n16/p24) at the gate feeds |
| cas_bias | vcas follows a tap of vdrain plus one hv pMOS threshold through a pMOS follower to vss, so no current enters vdrain, and is limited by vmod. Each range has its own follower and floor, selected by clamp_lo through an inverter on vdd. Low range: 0.9 vdrain, floor about 1.15 V. High range: 0.95 vdrain with 140 ohm in the follower's source, which lifts vcas by 40 to 70 mV (floor about 1.2 V at ss_hot) |
| coil, load_net | Q = 15 coils (ideal L with R = 2 pi 1.95 GHz L / 15), C0 3.3 pF cap_cmim, Ls 0.3 nH, Lo 8.0 nH, feed coil Lf 2.9 nH |
| bias | rppd constant-gm reference with start-up and power-down, level shifters for en, pass_en and clamp_lo |
| opamp | two stages of sg13_hv devices, pMOS input pair, nested Miller compensation with a lag network |
| clamp | comparator and switches that pass the lower of the divided env_in and a vref tap (0.5 or 1.10 of vref) |
| pass_stage | 2400/0.4 um sg13_hv_pmos pass device, current limit near 70 mA, 150 kohm rppd dividers with matched cap_cmim, 23 pF vdrain bypass of which half returns through a 0.55 nH strap (a Q = 15 coil) that is series resonant at the carrier, 3 mA bleed |

### Ports of `cupric_polar`

| port | direction | function |
|---|---|---|
| rf_in | in | phase carrier, -3 to +3 dBm available from 50 ohm |
| env_in | in | drain supply target, 0.1 to 1.0 V, unity transfer, source up to 1 kohm |
| vref | in | 1.00 V from the host's bandgap, sets the clamp levels |
| rf_out | out | RF output into 50 ohm |
| range_hi | in | vdd logic, high range when set, low range when clear |
| en_req | in | vdd logic, powers the amplifier up in order when set and down when clear |
| clk | in | 30.72 MHz (eight times the chip rate), vdd logic, times the range controller's waits |
| rst_n | in | vdd logic, active low, leaves the amplifier off with its segments off and the clamp on |
| vdd | supply | 1.2 V +-10%, limiter, drivers and range controller |
| vmod | supply | 1.65 to 1.95 V, op-amp, bias, clamp, cascode bias |
| vpass | supply | equal to vmod, pass-device source only |
| vss | ground | |

`cupric_polar` holds the range controller `range_ctrl` (standard cells on vdd) and `polar_analog`, the amplifier below it, whose ports carry the controller's outputs in place of the four range pins:

| port of polar_analog | driven by range_ctrl | function |
|---|---|---|
| seg_en0 to seg_en3 | seg_en[0] to seg_en[3] | segment enables, 1111 in high range and 0001 in low range |
| clamp_lo | clamp_lo | caps vdrain at 0.5 V |
| en | en | bias on |
| pass_en | pass_en | releases the pass device once the bias has settled; until then its gate is held at vpass |

The block benches drive `polar_analog` with static control levels through 1 kohm, so that each runs only the sequence it needs. The range_change bench runs the whole `cupric_polar` on transistors, with the controller's routed gate netlist in Icarus through ngspice's d_cosim.

## Results

The last whole CI run, of commit 056ae42 on a clean clone, took 2707 s on 8 cores and ended SIGNOFF OPEN: 79 of 86 spec items passed, and the seven that failed are open items (range_low_vdrain, env_noload_pm, lv_gate_stress, lr_clamp_sweep_mm, and the drain-supply impedance aims z_b1 at ff_cold, z_b3 and z_h2 at ff_cold, with their worst figures in signoff/pending). All six planted faults were caught, and switch_core ended SIGNOFF PASS. The rows acpr1_vdd_high (ACPR1 at ss_hot with the driver rail at 1.32 V, 33.50 dBc) and x_stress (node x against the lv rating, 1.202 V at worst, at ff_cold) were met, the predistortion rows held at every corner (acpr1_pd 45.02 dBc and acpr2_pd 50.28 dBc at their worst, both at ss_hot), and the band rows held at tt and ss_hot. The run of f06cab6 took 1710 s. In this one, benches that no recent change touches took 1.5 to 1.7 times their CPU time in the CI run of df7b1bf (limiter 286 against 196 s, offset 183 against 107 s), so the machine ran slower. doc/datasheet.md and its plots come from the run of 056ae42. The figures below that name f5cccd5 or df7b1bf come from those runs.

The figures below come from the CI run of commit f5cccd5 on a clean clone (`.ci/run`, which runs `signoff run signoff/cupric_polar.toml`; report `build/signoff/cupric_polar/report.json`, table `spec/table.md`). In that run every bench that holds the switch core simulated its extracted netlist (capacitance only, equal fingers folded), and the rest of the circuit is schematic with estimated wire loads. signoff's table labels every figure "schematic"; its notes list the cells that were simulated from SPICE, and switch_core is not among them. The "view" column says which applies.

| figure | row | view | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|---|
| Pout at 1.0 V, high range | at least 9 dBm | extracted | 11.06 dBm | 9.62 dBm | 10.56 dBm | 11.68 dBm | pa_high |
| drain efficiency at 1.0 V, coil losses included | at least 35% | extracted | 49.3% | 45.8% | 50.9% | 49.3% | pa_high |
| driver rail plus op-amp and bias | at most 9 mW at tt | extracted | 8.69 mW | | | | pa_high |
| low range, Pout over drain plus driver power at 0.5 V | at least 20% | extracted | 24.9% | 21.8% | 26.3% | 25.2% | pa_low |
| low-range drain supply with env_in at 1.0 V | 0.49 to 0.51 V | extracted | 0.505 V | 0.505 V | 0.507 V | 0.505 V | pa_low |
| envelope bandwidth into the PA, worst of 0.1, 0.5, 1.0 V | at least 15 MHz | schematic amplifier, extracted PA load | 29.1 MHz | 21.7 MHz | 25.0 MHz | 36.9 MHz | env_ac |
| envelope loop phase margin, worst | at least 45 deg | as above | 57.8 deg | 58.1 deg | 58.9 deg | 56.8 deg | env_ac |
| output change for an envelope step 0.2 to 1.0 V | 11 to 17 dB | extracted | 15.1 dB | 14.9 dB | 14.9 dB | 15.0 dB | env_step |
| bias settling after vmod ramps and en | at most 5 us | schematic | 0.19 us | 0.15 us | 0.22 us | 0.16 us | startup |
| drain peak at 1.0 V | at most 3.65 V | extracted | 2.03 V | 1.83 V | 1.96 V | 2.15 V | pa_high |
| switch gate peak | at most 1.32 V | extracted | 1.22 V | 1.05 V | 1.08 V | 1.345 V (missed) | pa_high |
| Pout at 1.0 V with env_in from 1 kohm | at least 9 dBm | extracted | 11.01 dBm | 9.58 dBm | 10.51 dBm | 11.61 dBm | pa_high |
| highest vdrain from cold, pass device released by pass_en | at most 1.15 V | extracted | 1.026 V | 1.024 V | 1.026 V | 1.029 V | power_up |
| envelope loop with no PA load, worst break | at least 45 deg | schematic | 35.2 deg | 38.3 deg | 35.7 deg | 33.1 deg (missed) | env_noload |
| low-range clamp sweep, highest vdrain | at most 0.51 V | schematic | 0.500 V | 0.500 V | 0.500 V | 0.500 V | env_clamp |
| pass current with the limiter output forced high, low range | at most 80 mA | extracted | 57.4 mA | 37.4 mA | 44.0 mA | 79.1 mA | carrier_off |

Mismatch rows run at tt with fixed seeds: the op-amp's untrimmed input offset is 4.4 to 4.7 mV (3 sigma of 20 samples), the lowest restorable envelope at most 63 mV (20 samples, limit 100 mV), the low-range clamp 0.492 to 0.505 V (20 samples), and the limiter's duty and rest level hold in 10 samples. The planted circuit fault (the clamp's low-range tap one unit up the string) is caught by lr_clamp_sweep, and the planted layout fault (final-stage lines stopped short of the switch gates) by LVS.

The PA rows on the schematic core, from `signoff sim --schematic` runs of this design (pa_high before the low-range tap was split off, which does not touch high range), against the extracted core in the CI run:

| figure | schematic tt | extracted tt | schematic ss_hot | extracted ss_hot |
|---|---|---|---|---|
| Pout at 1.0 V | 10.69 dBm | 11.06 dBm | 9.46 dBm | 9.62 dBm |
| drain efficiency | 44.4% | 49.3% | 41.1% | 45.8% |
| driver rail plus op-amp | 7.74 mW | 8.69 mW | 5.75 mW | 6.41 mW |
| low range | 22.5% | 24.9% | 19.8% | 21.8% |

The extracted core is more efficient than its schematic, although it adds capacitance. The kit's model gives one 380 um cascode written with ng=76 about 36 ohm of gate resistance at 1.95 GHz, against 0.76 ohm when the 76 fingers are simulated apart, as the extraction writes them (doc/failures.md, drawn switch core). The folded netlist keeps this, since the kit's model treats an instance with m as m separate fingers. The extracted gate wiring adds about 0.9 mW to the driver rail at tt, so the drive row keeps 0.31 mW of margin.

The model bench in the CI run of 056ae42, against the extracted switch core at each corner, and at ss_hot with the driver rail at 1.32 V (row acpr1_vdd_high):

| figure | row | tt | ss_hot | ss_cold | ff_cold | ss_hot, vdd 1.32 V |
|---|---|---|---|---|---|---|
| ACPR1, 5 MHz, worse side | at least 33 dBc | 35.79 dBc | 33.96 dBc | 35.64 dBc | 35.99 dBc | 33.50 dBc |
| ACPR2, 10 MHz, worse side | at least 43 dBc | 48.95 dBc | 46.86 dBc | 47.29 dBc | 48.01 dBc | 46.90 dBc |
| model against the whole-circuit staircase, Pout | at most 0.5 dB | 0.021 dB | 0.080 dB | 0.080 dB | 0.008 dB | 0.085 dB |
| model against the staircase, phase at 0.2 and 0.5 V | at most 3 deg | 0.54 deg | 1.02 deg | 1.11 deg | 0.32 deg | 0.78 deg |
| sweep against staircase, carrier ripple on vdrain at 0.5 and 1.0 V | at most 10% | 0.71% | 0.85% | 1.82% | 0.79% | 0.38% |
| AM/PM, 0.1 to 1.0 V | at most 10 deg, stretch | 18.2 deg | 21.9 deg | 20.9 deg | 16.5 deg | 22.2 deg |
| phase change from 0.5 to 1.0 V | reported | 5.7 deg | 7.4 deg | 7.7 deg | 5.1 deg | 6.7 deg |
| Vout/Vdd spread, 0.2 to 1.0 V | at most 20%, stretch | 10.7% | 9.3% | 9.4% | 10.0% | 13.6% |
| carrier ripple on vdrain at 1.0 V, sweep and pa_high | reported | 15.3, 15.2 mV | 14.5, 14.0 mV | 16.0, 15.4 mV | 31.9, 31.9 mV | 16.1 mV, sweep |
| CPU time of the bench | 300 s aim | 957 s | 961 s | 680 s | 884 s | 1015 s |

The 10 ms frame gives 5.31 dB of peak over rms and 5.66 dB of peak over the mean envelope. AM/PM sets ACPR1. The carrier trap on vdrain and the high-range tap at 0.95 of vdrain hold the phase slope above half envelope, and the high range's cascode-bias follower, with 140 ohm in its source, lifts vcas by 40 to 70 mV over the middle of the envelope, which holds ACPR1 at ss_hot with the driver rail at 1.32 V, where the harder drive widens the Vout/Vdd spread. The attempts are in `doc/failures.md`. The model bench's CPU time in that run was about 1.6 times that of the run of df7b1bf at tt and ss_hot (595 and 619 s), on a machine that ran the untouched benches 1.5 to 1.7 times slower.

pa_high also prints where the drain power goes. At ss_hot on the extracted core, of 20.0 mW: switch core 8.7 mW, Lf 1.6 mW, Lo 0.3 mW, Ls 0.06 mW, fundamental in the load 9.2 mW, harmonics 0.11 mW, and 0.01 mW unclaimed. The drain is still at 1.45 V when the gate rises (150 ps edge). vdrain carries 14 mV of carrier and reads 13 mV above env_in, most of which is the envelope loop still settling when pa_high measures (design review V3). pa_high and pa_low now load vdrain with about the PA's DC resistance (42 and 43 ohm) through the operating point and drop it within 1 ns as the carrier starts, so that the loop starts near its settled state: pa_high then reads vdrain 0.5 mV above env_in at tt and 0.1 mV at ss_hot, and Pout 10.93 and 9.52 dBm, 0.13 and 0.10 dB under the CI run of 28924b9 (signoff sim, extracted core).

### CPU time

The CI run of df7b1bf took 1645 s on 8 cores from the build to the datasheet. Of that, signoff's spec check took 1266 s and its planted faults 276 s, and the switch_core configuration ran beside them. CI prints the CPU seconds of every bench, summed over its runs (`tools/cpu_report.py`: the bench's own cpu_s where it prints one, else ngspice's analysis time). In that run, with all cores loaded:

| bench | runs | CPU time, all runs | at tt |
|---|---|---|---|
| model (one command bench a corner, with the predistorted runs) | 4 | 2234 s | 595 s |
| env_ac | 4 | 780 s | 195 s |
| predistort_gates (with the predistorter's flow, which it made first) | 1 | 757 s | |
| env_step | 5 | 747 s | 192 s |
| pa_low (three vref values) | 12 | 661 s | 55 s |
| range_change | 2 | 537 s | 303 s |
| range_return | 2 | 491 s | 277 s |
| pa_high (two source resistances) | 8 | 457 s | 58 s |
| power_down | 2 | 418 s | 234 s |
| limiter (four corners and ten mismatch samples) | 14 | 196 s | 14 s |
| power_up | 4 | 165 s | 45 s |
| offset (20 mismatch samples) | 20 | 107 s | under 10 s |
| carrier_off | 4 | 104 s | 27 s |
| predistort_flow (its DRC runs again) | 1 | 97 s | |
| env_release | 4 | 89 s | 23 s |
| env_noload, env_clamp, env_limit, startup | 44 | 113 s | under 10 s |
| logic_flow, logic_tb, logic_gates, predistort_tb | 4 | 38 s | |

The planted faults rerun the model bench twice at tt, env_clamp at four corners and each logic bench once.

## Class E design

The finite-feed class E constants come from `python/cupric_polar/classe.py`, which solves the ideal-switch periodic waveform for a given q = 1/(omega sqrt(Lf C1)). At q = 1.2, R_load = 35 ohm and 1.0 V it gives K_P 1.136, K_C 0.490, K_X 0.441 and K_L 1.418, that is C1 1.14 pF, X 15.4 ohm, Lf 4.05 nH and Pout 32.5 mW, and for the L-match Lo 6.23 nH and C0 7.3 pF with Ls 0.3 nH.

    PYTHONPATH=python python3 -m cupric_polar.classe --q 1.2 --rload 35 --ls 0.3e-9

The real switch does not reach zero-voltage switching: the strapped node and the cascode channel take about 4 pC a cycle at turn-off, and the drain is still near 1.2 V when the switch closes. The network was therefore tuned on the whole circuit for the best Pout and efficiency at ss_hot, with the vdrain bypass in series with the feed coil, from the loss breakdown that pa_high prints.

| element | design script | tuned on the benches |
|---|---|---|
| C1 (shunt capacitor plus hv drain and wiring) | 1.14 pF | 1.07 pF cap_cmim plus about 0.9 pF of device and wiring |
| Lf | 4.05 nH | 2.9 nH |
| C0 | 7.3 pF (with Ls 0.3 nH) | 3.3 pF |
| Ls | 0.3 nH | 0.3 nH |
| Lo | 6.23 nH | 8.0 nH (R_load 39.7 ohm) |

## Range controller

`range_ctrl` (`rtl/range_ctrl.sv`) sequences the bias, the pass device, the clamp and the switch segments from the host's en_req and range_hi, on one 30.72 MHz clock (32.55 ns a cycle). It is built from the kit's standard cells on vdd, and its outputs come straight from registers. range_hi and en_req enter two-flop synchronisers. rst_n clears every register at once and is released through its own two-flop synchroniser, so that every register leaves reset on the same edge. In reset seg_en is 0000, clamp_lo is on, and en and pass_en are off.

| sequence | steps, with the wait before each |
|---|---|
| power-up | en; 160 cycles (5.21 us, against the 5 us bias row); pass_en with the clamp still on; 10 cycles (326 ns); segments 1111 or 0001; in high range 2 cycles (65 ns), then clamp_lo released |
| to low range | clamp_lo; 10 cycles (326 ns, at least 300 ns for vdrain to fall below 0.55 V); segments 1 to 3 off |
| to high range | segments 1 to 3 on; 2 cycles (65 ns); clamp_lo released |
| power-down | segments off; 1 cycle; clamp_lo on; 10 cycles; pass_en off; 1 cycle; en off |

A request that arrives during a sequence is taken once that sequence has finished, and en_req falling takes priority over a range change. The clamp stays on while the pass device is released, so vdrain first rises only to the low-range cap.

- `tools/logic_tb.sh` (bench logic_tb) runs `tb/logic_tb.sv` in Icarus with the controller driving the real-number model at env_in 1.0 V. A monitor checks every output change against the sequences and their counts. The cases cover each sequence, requests during each wait, and resets during power-up, during the clamp wait and during power-down. It prints failures (row logic_bench), unknown_outputs at and after reset (row logic_reset) and the model's highest vdrain once segments 1 to 3 are off. Bench logic_gates runs the same testbench on the routed gate netlist with the kit's zero-delay cell models.
- `make flow` runs the stock OpenROAD flow from `flow/range_ctrl/` with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, a 5% early and late derate, and 0.25 ns of setup and 0.1 ns of hold uncertainty. `tools/logic_flow.sh` (bench logic_flow) prints the worst slacks of both corners and the count of routing, antenna and DRC violations (rows logic_setup, logic_hold, logic_route). The kit's DRC deck runs with its chip-level density rules off, because only the chip's fill can meet them (open item range_ctrl_density).
- `make cosim` compiles the flow's `6_final.v` with the kit's Verilog cell models and a wrapper (`tb/range_ctrl_cosim.sv`) that gathers the pins into one input and one output vector, for ngspice's d_cosim with Icarus. The range_change bench holds it in a `range_ctrl` subcircuit of its own, behind bridges at the corner's vdd (one threshold at vdd/2, 100 ps output edges and 0.35 ns of clock-to-output delay), and runs the whole `cupric_polar` with the folded extracted core at tt and ss_hot in CI. The controller counts the power-up with the carrier off, so that the time step can grow, and three runs then share `benches/cupric_polar_host.inc`. In range_change the carrier starts, range_hi falls, and low range is held for three cycles once segments 1 to 3 are off (rows range_low_vdrain, range_clamp_wait, range_drain_peak, range_pout_low). In range_return the controller powers up in low range, the carrier starts, range_hi rises, and high range is held for seven cycles after the clamp's release (rows range_return_drain_peak, range_pout_high). In power_down the carrier starts in high range and en_req falls 4 ns later, so that the power-down runs with the carrier on (rows power_down_drain, power_down_vdrain). They were one run of 1.14 us of carrier, which CI started only after the locked rows' runs and which then set the length of the whole spec check; as three runs they take three cores at once.
- `make gates` writes `build/logic/range_ctrl.spice` from the same `6_final.v` as SPICE instances of the kit's standard cells, and `make gates_check` runs its reset and power-up in ngspice at tt. They stay outside CI as a check of the cells on transistors, since the whole circuit with these 2500 transistors needs more than two CPU hours.

## Real-number model

`model/cupric_polar.sv` turns env_in into vdrain through the clamp and the fitted envelope amplifier, and reads the amplitude and phase of rf_out from a table of each range against vdrain.

- Target: v_t = g max(min(env_in, k vref), v_floor) + v_os, with k = 0.5 when clamp_lo is asserted and 1.10 otherwise (the clamp's taps of vref), and v_floor the lowest table point (0.1 V).
- Envelope amplifier: V_drain(s) = V_t(s) e^(-s tau) / (1 + s/(Q w0) + s^2/w0^2), by the bilinear transform prewarped at w0 on a fixed step.
- With en or pass_en low, vdrain decays with the PA's DC resistance into the 20 pF bypass.
- rf_amp = A_r(vdrain) and rf_phase = phi_r(vdrain) by linear interpolation, r being the low range when segments 1 to 3 are off. No segment gives no output.

The model bench (`python/cupric_polar/model_bench.py`) makes the tables at the corner it runs.

- It sweeps pa_core (its own pre-drivers and the switch core) into load_net against drain supply, every 0.1 V from 0.1 to 1.0 V in high range and from 0.1 to 0.5 V in low range. vdrain is fed through 20 nH and 50 ohm in parallel and loaded by a copy of pass_stage itself, with its pass device held conducting, so that the carrier's ripple on vdrain is the circuit's. The bench prints that ripple at 0.5 and 1.0 V beside the whole-circuit staircase's, and row sweep_ripple holds the two within 10%.
- It simulates env_amp's AC response into load_net and the PA's DC resistance, and fits the poles and delay.
- It runs one whole-circuit staircase at env_in 0.2, 0.5 and 1.0 V in high range, and compares the model with it at the staircase's own measured vdrain (rows model_agreement and model_phase).
- The model then runs in Icarus on one 10 ms frame of the QPSK test signal (38400 chips at 3.84 Mcps, 64 samples a chip, root-raised-cosine roll-off 0.22, seed 1, peak envelope 1.0 V, clamped at 0.1 V and advanced by the tt group delay), and `python/cupric_polar/acpr.py` gives ACPR in 3.84 MHz at 5 and 10 MHz offsets from an averaged Blackman-Harris periodogram. The frame gives 5.31 dB of peak over rms and 5.66 dB of peak over the mean envelope, and the bench prints both. The specification asks for a crest factor near 5.7 dB, which QPSK with this pulse does not reach as peak over rms, and the signal is not shaped to reach it.
- It prints AM/PM from 0.1 to 1.0 V, the phase change from 0.5 to 1.0 V (am_pm_upper_deg), which sets ACPR1, and the Vout/Vdd spread from 0.2 to 1.0 V ((max - min)/max).

The staircase runs beside the two sweeps, the AC run, the fit and the model's ACPR, three ngspice processes of one thread each, so that a rerun at one corner alone (a planted fault's) ends with the staircase (`MODEL_BENCH_JOBS=1` runs the decks one at a time). `MODEL_BENCH_SWEEP_ONLY=1` leaves out the staircase, for design work on the PA. `model/tables_tt.txt`, which logic_tb reads, is generated by `python/cupric_polar/model_fit.py` from a tt run.

## Predistortion

`rtl/predistort.sv` sits on the host's side of the envelope DAC. It maps the wanted amplitude to the drain supply that gives it (the envelope path) and to the phase that cancels the PA's AM/PM (the phase path), each by a 17-point table with linear interpolation. The specification's rows stay on the circuit without it, and its figures have rows of their own.

| port | width | meaning |
|---|---|---|
| clk | 1 | 61.44 MHz, sixteen samples a chip |
| rst_n | 1 | asynchronous reset, active low; loads the reset contents into both banks |
| env_code | 12 | wanted amplitude, 4095 at full scale |
| bank_sel | 1 | bank that serves the sample taken on the same edge |
| wr_en, wr_table, wr_addr, wr_data | 1, 1, 5, 12 | writes entry wr_addr (0 to 16) of the envelope (wr_table 0) or phase table of the bank that bank_sel leaves idle |
| env_pd_code | 12 | envelope DAC code, 4095 at env_in 1.0 V |
| phase_pd_code | 12, signed | phase to add to the host's phase, in units of 360/4096 degrees |

- Entry k serves env_code 256 k. The output is e[i] + ((e[i+1] - e[i]) f + 128) >> 8 with i = env_code[11:8] and f = env_code[7:0], so it always lies between two entries, and both ends saturate.
- The latency is two clocks from the host's launching edge to the outputs.
- Both ends of both tables are read from one bank on one edge, so no output sample mixes banks, and the host rewrites the idle bank while the other serves (a range change needs 34 writes).
- Bank 0 resets to high range and bank 1 to low range, both trained on the typical tables (`model/tables_tt.txt`) by `python/cupric_polar/predistort.py`, which writes `rtl/predistort_tables.svh` (`make predistort_tables`). The envelope entry is the env_in whose settled amplitude is the wanted share of the amplitude at full scale (1.0 V in high range, 0.5 V in low range), and the phase entry is minus the phase there relative to full scale. Amplitudes under the 0.1 V floor's take the floor.

The block has a self-checking bench in Icarus (`tb/predistort_tb.sv`, `make predistort_tb`, and on the routed gate netlist with the kit's zero-delay cell models `make predistort_gates`). It compares every code of both banks with its own interpolation, after reset and after rewrites, rewrites each bank while the other serves a stream of codes with a write on the swap edge, takes random bank selects, resets mid-stream, counts unknown output bits from reset on and measures the latency. It goes through the stock OpenROAD flow as a second design (`flow/predistort/`, `make predistort_flow`, into build/predistort_flow) at 61.44 MHz with the slow and fast Liberty corners. Figures of the CI run of df7b1bf:

| figure | value | view |
|---|---|---|
| failures, unknown outputs, latency | 0, 0, 2 clocks | RTL, and routed netlist (40185 samples, 607 writes) |
| setup slack, slow corner | 5.956 ns | routed |
| hold slack, fast corner | 0.089 ns | routed |
| routing and DRC violations | 0 | routed |
| cells, area | 7392, 127647 um2 | routed |
| power at 61.44 MHz, vectorless | 12.7 mW fast corner, 8.28 mW slow corner | routed |

About 60% of the power is clock and register power, because all 816 table registers are clocked every cycle, and gating their clock to writes would remove most of it. The kit's chip-level density rules report 8 items on the block alone, which only the chip's fill can meet (open item predistort_density). The spectrum with and without predistortion is in the datasheet's plots.

The model bench runs the block's RTL in Icarus ahead of the real-number model on the same 10 ms frame (`python/cupric_polar/model_pd.py`, also `make model_acpr TABLES=...` from a table file alone).

- The host makes env_code at 61.44 MS/s from the ideal envelope, and the DAC holds each env_pd_code for one sample.
- env_code is taken from the envelope 48.17 ns ahead: the typical group delay of 7.48 ns, half a DAC sample (8.14 ns) and the block's two clocks (32.55 ns).
- phase_pd leaves the block with its env_pd_code, is held for the same DAC sample and is delayed by the group delay, the one delay that the envelope meets after the DAC.
- The tt bank is judged at every corner, with the model running on that corner's own tables.

Figures of the model bench with predistortion in the CI run of df7b1bf (model fitted on the extracted core at each corner):

| figure | tt | ss_hot | ss_cold | ff_cold | row |
|---|---|---|---|---|---|
| ACPR1 / ACPR2 without predistortion (dBc) | 35.34 / 47.99 | 33.71 / 45.87 | 35.72 / 46.30 | 35.33 / 47.34 | acpr1, acpr2 |
| ACPR1 / ACPR2, both paths (dBc) | 53.43 / 53.22 | 46.59 / 50.34 | 47.20 / 52.81 | 47.66 / 50.72 | acpr1_pd at least 40 (aim 45), acpr2_pd at least 50 |
| envelope path alone, 2.5 ms (dBc) | 37.59 / 47.88 | 35.54 / 45.20 | 37.13 / 46.36 | 36.93 / 47.23 | reported |
| both paths at the model's own rate, 2.5 ms (dBc) | 54.14 / 53.89 | 46.53 / 50.62 | 47.37 / 53.13 | 47.87 / 50.94 | reported |
| RMS EVM without / with (%) | 1.64 / 0.23 | 1.94 / 0.58 | 1.55 / 0.68 | 1.68 / 0.70 | reported |
| low range without / with bank 1, 2.5 ms (dBc) | 36.17 / 39.84 | 34.30 / 37.55 | 34.76 / 39.30 | 36.05 / 39.07 | reported (ACPR1) |

EVM is taken after a matched root-raised-cosine filter at the chip instants, with gain and phase set by least squares. The 2.5 ms slice agreed with the whole frame within 0.35 dB at tt and ss_hot. In low range the 0.1 V floor under a 0.5 V peak caps ACPR near 40 dBc even with an ideal PA, so its figures are reported, not held.

Outside CI:

- `make model_align MODEL_RUN=... CORNER=tt` steps the advance from half a DAC sample before to half a sample after the computed one in 0.48 ns steps. At tt (2.5 ms slice, tables of the CI run of 5cf8230) the best ACPR1 lies 0.49 ns before the computed advance, 53.77 against 53.38 dBc. At ss_hot it lies 1.45 ns after, because the group delay there is 9.32 ns.
- `make model_retrain MODEL_RUN=...` trains each corner's own table and compares it with the tt table (whole frame, tables of the CI run of 5cf8230). ACPR1 and ACPR2 with the corner's own table read 53.41 / 53.19 dBc at tt, 50.62 / 51.64 at ss_hot, 51.42 / 52.16 at ss_cold and 49.53 / 51.68 at ff_cold, which is what a per-part calibration would buy.

On transistors, the model bench's whole-circuit staircase continues at tt and ss_hot with the env_in and phase offset that the tt bank gives for 0.2, 0.5 and 1.0 of full scale (0.2276, 0.5241 and 0.9998 V, 11.69, 4.39 and 0 degrees). At tt the amplitude is within 0.246 dB of the linear target and the phase within 0.23 degrees (rows pd_amp_err and pd_phase_err, at most 0.3 dB and 2 degrees). At ss_hot the tt table leaves 0.146 dB and 3.64 degrees, and ss_hot's own table, trained after that run's fit and run in a short staircase beside the model, 0.090 dB and 0.63 degrees (reported). These come from the CI run of df7b1bf, extracted core.

## Second band

The same load network serves the uplinks of UTRA FDD bands III, IV and IX (1710 to 1785 MHz) beside Band I (1920 to 1980 MHz), with no new pin. pa_high and pa_low take the carrier from the deck parameter `carrier` (1.95 GHz by default) and print it, and the post-processing measures at the frequency the deck ran at. The coils keep their series resistance from 1.95 GHz (Q 15 there, 13.2 at 1710 MHz), the pessimistic choice.

Figures of single-bench runs (`signoff sim`, extracted core) at 1.0 V, and low range at 0.5 V:

| corner | carrier (MHz) | Pout (dBm) | drain eff. (%) | low-range eff. (%) | H2, H3 (dBc) | vdrain ripple (mV) |
|---|---|---|---|---|---|---|
| tt | 1710 | 11.06 | 49.7 | 26.7 | -18.0, -17.4 | 55.9 |
| tt | 1785 | 11.04 | 49.9 | 26.3 | -19.1, -18.0 | 41.5 |
| tt | 1980 | 10.90 | 48.2 | 24.2 | -19.4, -18.8 | 13.0 |
| ss_hot | 1710 | 9.74 | 45.2 | 23.0 | -18.8, -18.6 | 34.1 |
| ss_hot | 1785 | 9.71 | 45.8 | 22.8 | -21.6, -19.2 | 22.6 |
| ss_hot | 1920 | 9.57 | 45.6 | 21.7 | -30.4, -20.1 | 11.9 |
| ss_hot | 1980 | 9.47 | 45.0 | 21.1 | -40.0, -20.4 | 17.4 |
| ff_cold | 1710 | 11.63 | 50.2 | 27.3 | -15.6, -17.8 | 80.5 |

Rows b3_pout, b3_drain_eff and b3_lr_eff (at least 9 dBm, 35% and 20%) run at 1710, 1747.5 and 1785 MHz, b1_edge_* the same at 1920 and 1980 MHz, both at tt and ss_hot in CI and at ss_cold and ff_cold through `make band_corners` (outside CI for its time, open item band_corners; every row met in the runs above), and band_edge_* hold the budgets at ss_hot (9.3 dBm, 40% and 20.5%), where the least margins are at 1980 MHz (9.47 dBm, 21.1%). The design script at the band edges (`python3 -m cupric_polar.classe --q 1.2 --rload 35 --ls 0.3e-9 --frequency 1.71e9`) asks 14% more C1 at 1710 MHz than at 1950 MHz (1.303 against 1.142 pF), and the network is kept as it is, since the band rows hold.

The carrier trap on vdrain is tuned for Band I, so Band III sees 2.4 to 3.7 times the ripple. vdrain_z prints the impedance into vdrain from 0.5 to 6 GHz in high range at 1.0 V, with the switch core's admittance averaged over the period, and the worst |Z| over each band and over the second and third harmonics of both:

| corner | Band I | Band III | second harmonics | third harmonics |
|---|---|---|---|---|
| tt | 0.651 | 1.725 | 6.64 | 2.95 |
| ss_hot | 0.727 | 1.231 | 5.56 | 2.61 |
| ss_cold | 0.722 | 1.234 | 5.59 | 2.64 |
| ff_cold | 1.195 | 2.298 | 8.04 | 3.36 |

The aims are 0.8 ohm at both bands' carriers and 8 ohm at their harmonics. Band III misses at every corner and Band I at ff_cold, where the low capacitance moves the trap's series resonance from 1.995 to 2.10 GHz (open items). The traps and the envelope loop's compensation are still to be sized together, and the model at 1747.5 MHz is still to be fitted (open items drain_supply_design and b3_model).

## Use

Tools: ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, matplotlib, pytest and KLayout's module, and `signoff`, the project's sign-off command, which this project needs and does not carry.

    make layout         # draws the switch core and checks rule Mn.f: build/layout/switch_core.gds
    make fold           # its extracted netlist with equal fingers folded: build/layout/switch_core_folded.spice
    make pa_high        # high-range transient at tt on the extracted core: Pout, efficiency, loss breakdown
    make test           # the Python tests
    make sim BENCH=env_ac CORNER=ss_hot
    make power_up       # whole circuit from cold at tt
    make crossings      # each block's shortest bench at the crossing corners, outside CI (doc/crossings.md)
    make flow cosim     # range_ctrl through the stock OpenROAD flow, and its gate netlist for d_cosim
    make gates_check    # the gate netlist as SPICE cells, reset and power-up in ngspice (outside CI)
    make logic_tb       # the controller's self-checking testbench around the model, in Icarus
    make sim BENCH=model CORNER=tt   # tables, fit, ACPR and model agreement at one corner
    make datasheet      # doc/datasheet.md and its plots from a whole signoff run
    make range_change CORNER=ss_hot   # whole circuit under the controller in d_cosim: range_change, range_return, power_down
    make predistort_tables            # the predistorter's reset contents from model/tables_tt.txt
    make predistort_tb predistort_gates predistort_flow   # its bench on RTL and routed gates, and its flow
    make model_acpr TABLES=model/tables_tt.txt            # the model's ACPR stage, with and without predistortion, from a table file
    make model_align MODEL_RUN=build/signoff/cupric_polar/spec/model CORNER=tt   # the alignment check (outside CI)
    make model_retrain MODEL_RUN=build/signoff/cupric_polar/spec/model           # each corner's own table against the tt table (outside CI)

`signoff sim signoff/cupric_polar.toml pa_high --corner ss_hot --schematic` runs the schematic core instead of the extracted one.

## Sign-off

`.ci/run` installs what it uses, netlists the leaves, draws the switch core (checking the space beside its wide metal lines, rule Mn.f, which the kit's KLayout deck does not report between two shapes), extracts it and folds its netlist, runs range_ctrl through the flow and compiles its gate netlist for d_cosim, runs `make test`, then `signoff run` on each configuration in `signoff/` at once (each log printed whole when it ends), writes the datasheet from that run, and prints the open items. The locked corners and rows are in `signoff/cupric_polar.limits.toml`. `signoff/cupric_polar.toml` adds the cells, the drawn core's layout key and its folded netlist as the extracted key (which signoff matches against the schematic and whose capacitance it checks against Magic's), the benches, rows of the project's own for the design-review cases, mismatch and the range change, and the planted faults. `signoff/switch_core.toml` (kind analog) holds the drawn core to DRC, LVS and its own row, core_on_drop, with a planted layout fault.

| planted fault | slip | caught by |
|---|---|---|
| clamp_tap_slip | the clamp's low-range tap one unit up the string | lr_clamp_sweep |
| miller_cap_slip | the op-amp's compensation capacitor drawn at twice its side | acpr2 (judged at tt, row acpr2_tt) |
| model_phase_sign | the model's AM/PM table with its sign flipped | model_phase (judged at tt, row model_phase_tt) |
| clamp_wait_slip | the range controller loads the segment count into the clamp wait | logic_bench |
| predistort_write_active | a predistorter table write lands in the bank that serves the stream | predistort_bench |
| trap_cap_slip | one carrier-trap capacitor drawn 68 um square in place of 62 um | z_b1 (judged at ss_hot, row z_b1_ss_hot) |
| gate_line_short | the final stages' lines stop short of the switch gates | LVS of switch_core |

Three benches in the configuration feed no row and CI does not run them. They are design aids, kept for sizing a block on its own:

| bench | what it shows | why CI leaves it out |
|---|---|---|
| driver | the limiter's start-up without a carrier and the low-range drive with segments 1 to 3 off | the same start-up and drive run in place in carrier_off and pa_low, whose rows (no_carrier_feed, forced_rest_current, lr_eff) judge them |
| pa_switch | the switch core, cas_bias and load network alone, swept in drain supply from ideal edges | the model bench sweeps the same blocks behind the real limiter and predriver at every corner, and pa_high and pa_low judge the whole circuit |
| pa_cas_bias | the cascode gate law, its tracking bandwidth and its current into vdrain without a carrier | its figures are read by hand while the law is tuned; the crossings run it, and carrier_off (row no_carrier_low_cap) judges the current into vdrain in place |

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item in `signoff/pending`, which lists every row not yet met with its best figure and every part of the specification not yet built or not yet met.

## Documents

- `doc/design_review.rst`: the faults found in the plan, and the test or run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the crossing runs.
- `doc/datasheet.md`: the datasheet, written by `tools/datasheet.py` from a whole signoff run, with plots by `tools/plots.py`.
- `doc/switch_core.png`: the drawn core, made by `tools/layout_png.py`.
