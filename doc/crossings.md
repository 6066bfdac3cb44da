# Crossing runs

The corners in CI pair slow devices with slow passives and low supplies, and fast with fast and high. Before the corners count as closed, each block's shortest bench and the two PA benches also ran once at the crossings that the specification's ranges allow. They are defined in `crossings/crossings.toml` and run by `make crossings`, outside CI, one run a corner and without mismatch samples. Slow and cold is the CI corner ss_cold and needs no run of its own.

| corner | process | res, cap, hbt | temp | vdd | vmod |
|---|---|---|---|---|---|
| ff_hot_low | ff | bcs | 85 C | 1.08 V | 1.65 V |
| ss_bcs | ss | bcs | 85 C | 1.08 V | 1.65 V |
| ff_wcs | ff | wcs | -20 C | 1.32 V | 1.95 V |

The model bench also runs at a fourth crossing in CI, slow devices at 85 C with the driver rail at 1.32 V and vmod at 1.65 V (row acpr1_vdd_high, ss_hot with vdd at 1.32 V). It is the only one that the model bench runs, because the driver rail moves the PA's AM/AM and ACPR1 had the least margin at ss_hot.

## Results

Most figures come from one `make crossings` run of the revision before the current limit was set from vref and the clamp comparator grew. The env_limit and carrier_off lines come from single `signoff sim` runs at each crossing of the circuit of fb57c0d, which holds both changes, and the clamp rows were not rerun at the crossings after the comparator grew. The benches that hold the switch core (limiter, pa_high, pa_low) simulated its extracted netlist; the rest are schematic. signoff's own lines in that run say "on the schematic" for every row, also where the extracted core was simulated.

| bench | figure | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| limiter | duty, lowest to highest (45 to 55%) | 48.1 to 49.0% | 49.3 to 51.4% | 45.3 to 46.5% |
| limiter | gate rest after the carrier (at most 0.1 V) | 5 uV | 20 uV | 8 uV |
| startup | bias settling (at most 5 us) | 0.11 us | 0.09 us | 0.20 us |
| env_clamp | low-range sweep, highest vdrain (at most 0.51 V) | 0.502 V | 0.502 V | 0.500 V |
| env_clamp | high-range sweep, highest vdrain (at most 1.15 V) | 1.099 V | 1.102 V | 1.099 V |
| env_limit | pass current, switch stuck on and into a short (50 to 80 mA) | 71.5 and 75.1 mA | 71.5 and 76.0 mA | 59.8 and 60.8 mA |
| carrier_off | pass current with the limiter forced high (at most 80 mA) | 49.0 mA | 40.9 mA | 64.8 mA |
| env_noload | no-load margin (at least 45 deg) | 36.8 deg, missed | 39.0 deg, missed | 33.9 deg, missed |
| pa_high | Pout at 1.0 V (at least 9 dBm) | 10.59 dBm | 9.41 dBm | 11.77 dBm |
| pa_high | drain efficiency (at least 35%) | 46.4% | 44.9% | 50.2% |
| pa_high | driver rail plus op-amp (9 mW, a typical-corner row) | 7.77 mW | 6.85 mW | 10.78 mW |
| pa_high | drain peak (at most 3.65 V) | 2.00 V | 1.84 V | 2.18 V |
| pa_high | switch gate peak (at most 1.32 V) | 1.099 V | 1.054 V | 1.345 V, missed |
| pa_low | Pout over drain plus driver power (at least 20%) | 23.3% | 21.2% | 25.8% |
| pa_low | drain supply in low range (0.49 to 0.51 V) | 0.504 V | 0.504 V | 0.508 V |

pa_cas_bias ran at each crossing too: vcas at 1.0 V reads 1.57, 1.62 and 1.71 V, and at 0.1 V 1.09, 1.18 and 1.13 V, with about 2 to 3 uA returned into vdrain at 0.1 V.

## What the crossings found

- **No block stopped working.** Every bench ran and settled at every crossing.
- **The no-load loop margin** misses at all three crossings, as it does at the CI corners. It is listed in the open items.
- **The switch gate overshoots the lv rating at ff_wcs** (1.345 V), as at ff_cold, because the driver rail is 1.32 V there. It is the same open row, lv_gate_stress.
- **The drive power is 10.8 mW at ff_wcs.** The specification sets that limit at the typical corner only, where the extracted core reads 8.76 mW, so this is recorded and not a missed row.
- **Passives against transistors** cost Pout most at ss_bcs (9.41 dBm), 0.19 dB below ss_hot on the extracted core, still above the 9 dBm row. The shorter rppd and smaller cap_cmim shift the low-range clamp by less than 3 mV.

## Slow and hot with the driver rail high

The model bench at ss_hot with vdd at 1.32 V read the figures below in the CI run of 056ae42, beside the same bench at ss_hot in that run (model fitted on the extracted switch core at each). Every other row that the bench holds at ss_hot was met there too.

| figure | ss_hot, vdd 1.32 V | ss_hot |
|---|---|---|
| ACPR1 (at least 33 dBc) | 33.50 dBc | 33.96 dBc |
| ACPR2 (at least 43 dBc) | 46.90 dBc | 46.86 dBc |
| ACPR1 and ACPR2 with the predistorter (at least 40 and 50 dBc) | 45.25 and 50.88 dBc | 45.02 and 50.28 dBc |
| Vout/Vdd spread, 0.2 to 1.0 V | 13.6% | 9.3% |
| AM/PM, 0.1 to 1.0 V | 22.2 deg | 21.9 deg |
| Pout at 1.0 V, sweep | 10.46 dBm | 9.51 dBm |

The harder drive widens the spread, because at the top of the envelope the lv switches carry most of the on-resistance and follow their gate swing. The high-range cascode bias sits 40 to 70 mV higher over the middle of the envelope, where the cascode's own share would otherwise dominate.
