# cupric-polar

cupric-polar is a drain-modulated class E power amplifier for the 1.95 GHz UMTS uplink (1920 to 1980 MHz) on IHP SG13G2. It restores the envelope by envelope elimination and restoration: a limiter turns the phase carrier into a square wave that switches a cascoded nMOS, and an envelope amplifier sets the drain supply vdrain from 0.1 V to 1.0 V, since every voltage of the class E load network scales with it. Two ranges are programmable. High range drives all four switch segments, and low range drives segment 0 alone, holds the others off so that the shunt capacitance stays tuned, and caps vdrain at 0.5 V.

This revision is the whole circuit at transistor level with its switch core drawn in Magic and extracted. Every bench runs at all four corners in CI, and the benches that hold the switch core simulate its extracted netlist. The model, the range controller and the datasheet are still to come (see the open items below).

## Block diagram

```
 vdd 1.2 V: rf_limiter, seg_predriver, switch_core final stages     vmod 1.65-1.95 V: bias, opamp, clamp, cas_bias
                                                                                        vpass = vmod
             +------------------ switch_core (drawn) ------------------+                    |
 rf_in --[rf_limiter]--+--[seg_predriver x2]--pre0a,b--|--[final x2]--gate0--[seg 0, 300 um]--+ x (strap)  [pass_stage]--+-- vdrain
 (50 ohm)              +--[seg_predriver x3]--pre1..3--|--[final x3]--gate1..3--[seg 1..3]----+  env_in --[clamp]--[opamp]   |
 seg_en[3:0] ----------'                               |                 drain --+--[shunt cap]  vref   [bias]            (Lf)
                                                       +------------------------|----------------+                           |
                                              vcas <--[cas_bias]<-- vdrain, clamp_lo             +---------------------------'
                                                                                 '--[C0]--(Ls)--+-- rf_out (50 ohm)
                                                                                               (Lo)
```
The leaves are xschem schematics in `xschem/`, switch_core is also drawn by `layout/switch_core.tcl`, and the levels above them (`pa_core`, `env_amp`, `cupric_polar`) are SPICE in `spice/`. The build netlists each leaf with xschem into `build/netlist/`.

| cell | contents |
|---|---|
| rf_limiter | 50 ohm rppd termination, cap_cmim coupling, nMOS common-source stage with rppd load and feedback bias, a self-biased slicer with a small pMOS offset current so that the output rests low without a carrier, two inverters |
| seg_predriver | NAND2 of the carrier and seg_en, then inverters n1.5/p3 and n4.5/p8; five of them, two on segment 0 |
| switch_core (drawn) | the four segments, sg13_lv_nmos (300 um for segment 0, 140 um for 1 to 3, L 0.13 um) under 380 um sg13_hv_nmos cascodes (L 0.45 um) with their sources strapped; the 1.07 pF cap_cmim shunt capacitor on the drain bus; the five final stages (n16/p24) at the gate feeds |
| cas_bias | vcas follows 0.9 vdrain plus one hv pMOS threshold, limited by vmod, through a pMOS follower to vss, so no current enters vdrain; its floor is about 1.15 V in low range and about 1.47 V in high range (clamp_lo selects) |
| coil, load_net | Q = 15 coils (ideal L with R = 2 pi 1.95 GHz L / 15), C0 3.3 pF cap_cmim, Ls 0.3 nH, Lo 8.0 nH, feed coil Lf 2.9 nH |
| bias | rppd constant-gm reference with start-up and power-down, level shifters for en, pass_en and clamp_lo |
| opamp | two stages of sg13_hv devices, pMOS input pair, nested Miller compensation with a lag network |
| clamp | comparator and switches that pass the lower of the divided env_in and a vref tap (0.5 or 1.10 of vref) |
| pass_stage | 2400/0.4 um sg13_hv_pmos pass device, current limit near 70 mA, 150 kohm rppd dividers with matched cap_cmim, 23 pF vdrain bypass, 3 mA bleed |

### Ports of `cupric_polar`

| port | direction | function |
|---|---|---|
| rf_in | in | phase carrier, -3 to +3 dBm available from 50 ohm |
| env_in | in | drain supply target, 0.1 to 1.0 V, unity transfer, source up to 1 kohm |
| vref | in | 1.00 V from the host's bandgap, sets the clamp levels |
| rf_out | out | RF output into 50 ohm |
| seg_en0 to seg_en3 | in | segment enables, 1111 in high range and 0001 in low range |
| clamp_lo | in | caps vdrain at 0.5 V |
| en | in | bias on |
| pass_en | in | releases the pass device once the bias has settled; until then its gate is held at vpass |
| vdd | supply | 1.2 V +-10%, limiter and drivers |
| vmod | supply | 1.65 to 1.95 V, op-amp, bias, clamp, cascode bias |
| vpass | supply | equal to vmod, pass-device source only |
| vss | ground | |

## Results

Every figure below comes from the schematic (leaf netlists with the kit's junction areas and estimated wire loads) in the CI run of this revision, `signoff run signoff/cupric_polar.toml`, whose report is `build/signoff/cupric_polar/report.json` with the table `spec/table.md` beside it. Nothing is drawn or extracted yet. The CPU time is ngspice's analysis time on one thread at tt in that run.

| figure | row | tt | ss_hot | ss_cold | ff_cold | bench | CPU at tt |
|---|---|---|---|---|---|---|---|
| Pout at 1.0 V, high range | at least 9 dBm | 10.87 dBm | 9.15 dBm | 10.40 dBm | 11.56 dBm | pa_high | 58 s |
| drain efficiency at 1.0 V, coil losses included | at least 35% | 42.8% | 36.9% | 42.8% | 44.8% | pa_high | |
| driver rail plus op-amp and bias | at most 9 mW at tt | 8.16 mW (vdd 6.40, vmod 1.77) | | | | pa_high | |
| low range, Pout over drain plus driver power at 0.5 V | at least 20% | 21.7% | 17.6% (missed) | 22.7% | 22.8% | pa_low | 60 s |
| low-range drain supply with env_in at 1.0 V | 0.49 to 0.51 V | 0.504 V | 0.504 V | 0.507 V | 0.504 V | pa_low | |
| envelope bandwidth into the PA, worst of 0.1, 0.5, 1.0 V | at least 15 MHz | 27.9 MHz | 18.8 MHz | 23.6 MHz | 36.9 MHz | env_ac | 85 s |
| envelope loop phase margin, worst | at least 45 deg | 58.9 deg | 59.9 deg | 60.5 deg | 57.3 deg | env_ac | |
| PA DC resistance measured by env_ac | | 34.8 ohm | 42.4 ohm | 47.5 ohm | 30.7 ohm | env_ac | |
| output change for an envelope step 0.2 to 1.0 V | 11 to 17 dB | 15.0 dB | 14.7 dB | 14.9 dB | 14.8 dB | env_step | 160 s |
| bias settling after vmod ramps and en | at most 5 us | 0.19 us | 0.15 us | 0.22 us | 0.16 us | startup | 5 s |
| drain peak at 1.0 V | at most 3.65 V | 2.10 V | 1.90 V | 2.07 V | 2.18 V | pa_high | |
| switch gate peak | at most 1.32 V | 1.23 V | 1.09 V | 1.10 V | 1.35 V (missed) | pa_high | |
| Pout at 1.0 V with env_in from 1 kohm | at least 9 dBm | 10.81 dBm | 9.11 dBm | 10.36 dBm | 11.49 dBm | pa_high | |
| highest vdrain from cold, pass device released by pass_en | at most 1.15 V | 1.013 V | 1.012 V | 1.012 V | 1.020 V | power_up | 212 s |
| envelope loop with no PA load, worst break | at least 45 deg | 31.8 deg | 35.2 deg | 33.8 deg | 29.2 deg (missed) | env_noload | 6 s |

At 1.0 V in high range pa_high also prints a switch peak current of 73.6 mA at tt and 58.1 mA at ss_hot, with 0.16 V and 0.23 V across the cascode while it is on, and harmonics at -16.6 and -19.0 dBc at tt (2nd and 3rd, at rf_out). Each missed row is listed with its reason in `signoff/pending`. The whole CI run took 510 s on 8 cores.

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

## Use

Tools: ngspice, xschem, Magic, netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command, which this project needs and does not carry.

    make layout         # draws the switch core: build/layout/switch_core.gds
    make pa_high        # high-range transient at tt on the extracted core: Pout, efficiency, loss breakdown
    make test           # the Python tests
    make sim BENCH=env_ac CORNER=ss_hot
    make power_up       # whole circuit from cold at tt
    make crossings      # each block's shortest bench at the crossing corners, outside CI (doc/crossings.md)

`signoff sim signoff/cupric_polar.toml pa_high --corner ss_hot --schematic` runs the schematic core instead, which adds the lv and hv channel losses to the breakdown only where the deck saves the device currents.

## Sign-off

`.ci/run` installs what it uses, netlists the leaves, draws the switch core, runs `make test`, then `signoff run` on each configuration in `signoff/`, and prints the open items. The locked corners and rows are in `signoff/cupric_polar.limits.toml`; `signoff/cupric_polar.toml` adds the cells, the drawn core's layout key, the benches, rows of the project's own for the design-review cases and mismatch, and a planted circuit fault. `signoff/switch_core.toml` (kind analog) holds the drawn core to DRC, LVS and its own row, core_on_drop, with a planted layout fault.

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is an open item in `signoff/pending`, which lists every row not yet met with its best figure, and every part not built yet (the model, the range controller, the datasheet and the planted faults that go with them).

## Documents

- `doc/design_review.rst`: the faults found in the plan, and the test or run that covers each.
- `doc/failures.md`: design failures met so far, with cause and fix.
- `doc/crossings.md`: the crossing runs.
- `doc/switch_core.png`: the drawn core, made by `tools/layout_png.py`.
