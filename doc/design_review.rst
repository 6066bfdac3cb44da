Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and a second set of cases was found later by reading the plan against the specification. Each case below is one that held for the plan, in our words, with the fix taken and the bench that covers it. Figures name the bench and corner, and all are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 25 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - With the choke constants and a 4 to 6 nH feed coil, the feed current reverses each cycle and the ideal drain peak reaches 5.2 V.
     - fatal
     - Finite-feed class E sized from q by the design script; the benches then moved Lf to 2.4 nH and the drain peaks near 2.1 V.
     - pa_high prints drain_peak_v (row drain_stress, at most 3.65 V, every corner) and switch_peak_ma; pa_switch prints the drain at turn-on and the lowest feed current.
   * - R2
     - A 560 um cascode with a static gate saturates near 35 mA at ss against a 55 mA switch peak.
     - fatal
     - 4 x 380 um cascodes; the peak is 65 to 80 mA with 0.12 to 0.25 V across the cascode while on (pa_switch, all corners).
     - pa_high prints switch_peak_ma and hv_vds_on_v at every corner.
   * - R3
     - Output power was budgeted like an efficiency, though a series loss at fixed supply costs its square.
     - fatal
     - Budgets at fixed supply. pa_high at ss_hot on the schematic is in every CI run; the extracted run comes with the drawn core.
     - pa_high (row hr_pout) at ss_hot.
   * - R4
     - Below vmod minus a threshold the cascode is in triode, and its channel and the strapped node load the drain over the whole swing at low envelope (15 degrees of AM/PM).
     - serious
     - cas_bias tracks vdrain. AM/PM still reads 16 to 22 degrees from 0.1 to 1.0 V against a 10 degree budget, and ACPR1 misses at the slow corners, see the failure notes.
     - The model bench sweeps pa_core against drain supply at every corner in CI and prints am_pm_deg (stretch row am_pm) and ACPR from it (rows acpr1, acpr2).
   * - R5
     - A model compared on power only would pass with a halved or sign-flipped AM/PM table.
     - serious
     - The model bench compares the phase of rf_out at 0.2 and 0.5 V, relative to 1.0 V, with one whole-circuit staircase run.
     - Row model_phase (at most 3 degrees) at every corner; the planted fault model_phase_sign flips the AM/PM table's sign in a copy of the model and fails it (row model_phase_tt).
   * - R6
     - A soft clamp from two reference devices against one feedback device gives 0.40 to 0.44 V in low range.
     - serious
     - A hard minimum (comparator and switches) ahead of the input pair; pa_low runs at env_in 1.0 V.
     - pa_low (row lr_drain_cap, 0.49 to 0.51 V) and env_clamp (row lr_clamp_sweep, env_in 0.3 to 1.0 V), every corner.
   * - R7
     - A clamp level taken from the constant-gm bias moves from 0.39 to 0.66 V over corners.
     - serious
     - Clamp levels from vref through an rppd string.
     - env_clamp at every corner (rows lr_clamp_sweep and hr_clamp).
   * - R8
     - With no high-range clamp, env_in at 1.8 V at ff_cold drives the drain to 5.9 V.
     - serious
     - The clamp is always on, at 1.10 x vref in high range.
     - env_clamp sweeps env_in up to vmod (row hr_clamp, at most 1.15 V).
   * - R9
     - A trip-point inverter as the limiter's first stage has no gain at ss_cold and 1.08 V from a small carrier.
     - serious
     - Common-source first stage with rppd load and feedback bias; rf_in range -3 to +3 dBm.
     - limiter bench at every corner from -3 and +3 dBm (rows limiter_duty_min and limiter_duty_max).
   * - R10
     - In low range one 100 um lv device reaches its saturation current at ss.
     - serious
     - Segment 0 has 300 of the 720 um of lv width.
     - pa_low prints switch_peak_ma at every corner.
   * - R11
     - Without a carrier the limiter's offset can leave the gates high, and 110 mA flows through the feed coil and switch.
     - serious
     - The limiter rests low by a sized offset; the pass device limits near 70 mA.
     - carrier_off removes the carrier (row no_carrier_feed), then forces the limiter output high (row forced_rest_current); limiter prints gate_rest_v (row limiter_rest).
   * - R12
     - The pass device's gain moves about 5:1, so the loop bandwidth collapses at ss_hot and 0.1 V if it is set at ff_cold and 1.0 V.
     - serious
     - Nested Miller with the pass device inside the loop. Crossover 17 to 24 MHz at tt, below the planned 30 to 60 MHz, with bandwidth still above 15 MHz.
     - env_ac at 0.1, 0.5 and 1.0 V at every corner (rows env_bw and env_loop_pm).
   * - R13
     - The vdrain pole was placed with a 50 ohm PA resistance.
     - minor
     - env_ac measures the PA's DC resistance at each level from a drain-supply staircase under pa_core and loads the amplifier with it (W4).
     - env_ac prints pa_rdc01_ohm, pa_rdc05_ohm and pa_rdc10_ohm (21.8, 34.4 and 39.9 ohm at tt).
   * - R14
     - Seven whole-circuit runs a corner would break the CPU budget.
     - serious
     - Whole-circuit runs are short (30 to 150 ns), the model bench uses one whole-circuit staircase, and each bench prints its CPU time.
     - Every bench prints cpu_s; the sign-off report holds them at every corner. The model bench took 18 to 25 CPU minutes a corner on the unfolded extracted core against its 5 minute aim, and 307 to 439 CPU s on the folded core in the CI run of 5cf8230, still open (model_cpu). That whole CI run took 1166 s on 8 cores.
   * - S1
     - The rows that bind on the extracted layout are judged on schematics by a configuration of kind models.
     - serious
     - The switch core is drawn (``layout/switch_core.tcl``) and has its own configuration of kind analog; its extracted netlist replaces the schematic in every bench of the models configuration.
     - switch_core configuration (DRC, LVS, row core_on_drop); pa_high and pa_low run the extracted core at every corner (rows hr_pout, hr_drain_eff, lr_eff).
   * - S2
     - One en pin releases the pass device while the op-amp may be unbiased, so vdrain can run to vmod before the switches start.
     - serious
     - A separate pass_en port, level-shifted in bias; the pass gate is held at vpass until it rises, then the set point ramps up.
     - power_up (whole circuit from cold, every corner in CI): rows power_up_vdrain (highest vdrain before the carrier, at most 1.15 V) and power_up_drain (drain peak once the carrier starts, at most 3.65 V).
   * - S3
     - With no carrier, a diode clamp in cas_bias feeds vdrain and lifts it towards vmod minus 0.75 V, breaking the low-range cap.
     - serious
     - cas_bias clamps vcas with a pMOS follower to vss, and vdrain carries a bleed. The loop then showed a limit cycle without the PA load, fixed by a new compensation.
     - pa_cas_bias prints the current from cas_bias into vdrain; carrier_off sets low range with no carrier (row no_carrier_low_cap); env_noload and env_release check the loop without load.
   * - S4
     - A tracking vcas starves the cascode at low drain supply, so Vout/Vdd and low-range efficiency fall.
     - serious
     - vcas follows 0.9 vdrain plus a threshold with a 1.15 V floor, so the overdrive stays up at low envelope.
     - pa_switch sweeps 0.1 to 1.0 V (run by hand at every corner, outside CI); pa_low (row lr_eff, still missed at ss_hot) in CI.
   * - S5
     - A low-value env_in divider loses several percent from a 1 kohm source, and a high-value one makes a pole inside the loop.
     - serious
     - 150 kohm dividers with matched cap_cmim across the upper arms.
     - env_ac drives env_in from 1 kohm; rows hr_pout_1k (every corner) and function_1k (tt) run pa_high and env_step from 1 kohm.
   * - V1
     - Drain efficiency was 42.8% at tt against a 60% budget, and no bench said where the rest of the drain power went.
     - serious
     - pa_high and pa_low print a loss breakdown from node voltages and coil currents alone: switch core, Lf, Ls, Lo, load at f0, load harmonics and the rest, which closes on the drain power. The core took 11.5 of 22.3 mW at ss_hot on the schematic before the retune (3.7 mW in the lv and 6.2 mW in the hv channels, from a schematic deck that saved the device currents), Lf 1.8 mW, and about 4 mW of the core is lost while the gate rises on a drain still near 1.1 V.
     - pa_high and pa_low at every corner (core_mw, lf_mw, ls_mw, lo_mw, load_f0_mw, load_harm_mw, rest_mw).
   * - V2
     - At ss_hot the schematic left 0.15 dB of Pout and 1.9 points of drain efficiency before extraction, and missed the low-range row.
     - serious
     - Chosen from V1: the load network retuned with the vdrain bypass in series (Lf 2.9 nH, Lo 8.0 nH, R_load 39.7 ohm), and a cascode-bias law for each range. Schematic at ss_hot 9.42 dBm, 40.4% and 19.7% in low range; extracted 9.60 dBm, 45.6% and 21.8%. A stronger final stage reached 9.64 dBm on the schematic but left 0.2 mW on the drive row, and was not taken.
     - pa_high and pa_low on the extracted core at every corner (rows hr_pout, hr_drain_eff, lr_eff), and at the crossings (make crossings).
   * - V3
     - vdrain carries the carrier (about 0.12 V at tt), a share of it reaches the op-amp input, and vdrain sits about 18 mV above env_in.
     - serious
     - Half the vdrain bypass returns through a 0.55 nH strap that is series resonant at the carrier, so the ripple falls to 14 to 16 mV at tt and the slow corners and 32 mV at ff_cold (pa_high, extracted). The low-pass after the feedback tap is not built, since the trap removes the carrier at its source. vdrain_error_mv stays near 12 to 16 mV, because pa_high reads it while the loop is still settling (doc/failures.md); the static error is about 0.4 mV. Listed as open.
     - pa_high prints vdrain_ripple_mv and vdrain_error_mv at every corner.
   * - V4
     - AM/PM read 14 to 21 degrees by hand, and the cascode-bias law also moved Pout and efficiency.
     - serious
     - cas_bias tracks 0.9 vdrain plus one threshold above a 1.15 V floor in low range, and 0.95 vdrain through a follower of its own with 140 ohm in its source in high range, 40 to 70 mV higher (Y1). A higher floor alone (1.47 V) held vcas flat up to 0.65 V, which steepened the phase above half envelope (W1). Two decoupling capacitors stay, because four cut the tracking bandwidth to 12.6 MHz.
     - The model bench prints am_pm_deg and k_spread_pct at every corner in CI (stretch rows am_pm and vout_vdd_spread); AM/PM is still over its 10 degree budget.
   * - V5
     - The bleed and the pass device's drop are counted by no row, so Pout over all rails is near 19% at tt.
     - minor
     - The datasheet gives Pout over all rails with the bleed stated.
     - The model bench's whole-circuit staircase records every rail at 0.2 and 0.5 V in low range and at 0.5, 1.0 and 0.2 V in high range, and the datasheet gives Pout over all rails for each (1.5% and 7.0% in low range, 1.3%, 7.0% and 20.8% in high range at tt, model bench run on 8f633f3 with the extracted core).
   * - V6
     - Drawn cell by cell, the drain bus, strap and gate feeds would not be extracted.
     - serious
     - One leaf, switch_core: four segments mirror-symmetric about the shunt capacitor on one drain bus and strap, the five final stages at their gate feeds, TopMetal1 bands of 10 um for drain, strap and vss.
     - switch_core configuration (DRC, LVS, core_on_drop) and the planted layout fault gate_line_short (LVS).
   * - V7
     - Every whole-circuit bench finds its operating point by a ramped transient.
     - minor
     - Accepted, since power_up reaches the same state from cold.
     - power_up at every corner on the extracted core (rows power_up_vdrain and power_up_drain).

   * - W1
     - ACPR1 missed at ss_hot and ss_cold (32.29 and 32.09 dBc), set by the phase slope above half envelope, 13.4 degrees from 0.5 to 1.0 V at ss_hot.
     - serious
     - Two levers, each judged by the model bench at ss_cold and ss_hot: the carrier trap on vdrain (V3), and the tap at 0.95 of vdrain in high range over a floor near 1.15 V, so that vcas tracks over the whole upper half. In the CI run of 056ae42, with the high-range follower of Y1, the phase from 0.5 to 1.0 V reads 5.1 to 7.7 degrees and ACPR1 34.0 to 36.0 dBc at the four corners. A pumped rail for cas_bias, a wider cascode, a wider switch and C1's linear share were tried and not taken (doc/failures.md).
     - The model bench prints am_pm_upper_deg at every corner; row acpr1 at every corner.
   * - W2
     - The model bench's PA sweep loaded vdrain with two bypass capacitors and a 4.7 pF capacitor to ground, so its carrier ripple read 134 mV at 1.0 V against 79 mV in the whole circuit at ss_hot, and its tables read 0.4 dB high at equal vdrain.
     - serious
     - The sweep loads vdrain with a copy of pass_stage itself, its pass device held conducting through 2 kohm, drives pa_core through the limiter from a 50 ohm sine as the whole circuit does, and the model is compared with the staircase at the staircase's measured vdrain. In the CI run of f5cccd5 the sweep's ripple at 1.0 V is within 1.2% of the staircase's at every corner, and the model is within 0.07 dB and 0.84 degrees of it.
     - The model bench prints the sweep's and the staircase's ripple at 0.5 and 1.0 V and their worst difference (row sweep_ripple, at most 10%, every corner); pa_high and pa_low print vdrain_ripple_mv.
   * - W3
     - The pass device's current limit followed the constant-gm unit current as 1/(mu R^2): into a short it gave 114 mA at ff_hot_low, 83 mA at ss_bcs and 51 mA at ff_wcs, so a switch stuck on at ff_hot_low, asking about 111 mA, was not limited.
     - serious
     - One finger of the pass device (1/120 of it) senses its current into an rppd, and a pMOS pair compares that drop with vref/2 from an rppd string, so the limit is a resistor ratio times vref. The new loop is about five times faster and oscillated into a short at 24 MHz until a 25 kohm and 0.94 pF zero was put on the limit node (doc/failures.md).
     - env_limit rows limit_stuck and limit_short (50 to 80 mA, every corner); single-bench runs on the schematic of fb57c0d read 59.8 to 76.0 mA over the CI corners and the crossings ff_hot_low, ss_bcs and ff_wcs. carrier_off joins the crossings; forced_rest_current stays met (79.6 mA at ff_cold on the extracted core, thin).
   * - W4
     - env_ac loaded all three levels with the PA's resistance at 1.0 V, taken before vdrain had settled (39 to 53 ohm), while the PA presents about 22 ohm at 0.1 V, so env_bw read high at the low level.
     - minor
     - pa_core with its load network and the carrier through rf_limiter, its drain supply a stiff staircase from 1.0 through 0.5 to 0.1 V, gives the mean supply over the mean feed current in the last 20 periods of each level, and each AC run is loaded with its own. A whole-circuit staircase with 30 ns a level did the same at twice the CPU time.
     - env_ac prints the three resistances. With the whole-circuit staircase at tt (single-bench run of fb57c0d, extracted core) it read 26.44, 34.93 and 35.88 MHz, 0.7 to 1.1% under the model bench's AC run (26.63, 35.32, 36.15 MHz), within the 5% aimed for; 19.5 MHz at ss_hot. With the stiff-supply staircase at tt (signoff sim, extracted core) the resistances are 21.6, 33.2 and 39.6 ohm against 21.3, 34.3 and 39.9 ohm from the whole circuit in the CI run of 28924b9, and env_bw 26.72 against 26.68 MHz. The three bandwidths, 26.72, 35.28 and 36.46 MHz, are 0.8 to 1.5% under the model bench's AC run at tt (26.93, 35.81 and 36.75 MHz, signoff sim of the same circuit).
   * - W5
     - Every bench held vref at exactly 1.000 V, while the pins allow 0.99 to 1.01 V, and the model's high clamp was 1.15 vref against the circuit's 1.10.
     - minor
     - env_clamp and pa_low run at vref 0.99, 1.00 and 1.01 V at every corner. pa_low missed lr_drain_cap at ss_cold and 1.01 V (0.512 V) because it read vdrain inside the loop's settling tail. It ran 200 ns and read the last 20 ns; it now loads vdrain with 43 ohm, about the PA's DC resistance, through the operating point and drops it as the carrier starts, so that the loop starts near its settled state, and reads 80 to 100 ns. The model's clamp ratios are computed from the clamp's string taps and the env_in divider.
     - Rows lr_drain_cap (at 1.00 V) and lr_drain_cap_vref (at 0.99 and 1.01 V), and lr_clamp_sweep and hr_clamp at the three vref values; lr_eff holds at 1.00 V. At tt with the preload (signoff sim, extracted core) pa_low reads 0.4945, 0.4995 and 0.5045 V, and vdrain stays within 0.1 mV of its 200 ns value from 30 ns on. Single-bench runs with the larger clamp comparator that was later taken out read 0.495 to 0.506 V in pa_low at tt and ss_hot (extracted core), and at most 0.5051 V on lr_clamp_sweep and 1.1103 V on hr_clamp over the four corners (schematic). With the comparator as it is, env_clamp at tt reads at most 0.5045 V and 1.1095 V (signoff sim of 632e6c9's circuit); model tests hold the model's clamp against the netlisted taps and the hr_clamp and lr_clamp_sweep limits.
   * - W6
     - Drain power was the mean of v(vdrain) times the feed current, which counts the 1.95 GHz ripple term as supplied power (25.66 against 26.08 mW at tt).
     - minor
     - Drain power is the mean supply times the mean feed current over whole periods, in pa_high, pa_low and the model bench, and the ripple term is a loss of its own in the breakdown.
     - A measure test feeds a synthetic record with an in-phase ripple of each sign and checks the known drain power and ripple term.
   * - W7
     - CI took 4495 s, because Magic writes the core's 642 fingers as separate devices and every whole-circuit bench simulates all of them.
     - serious
     - All fingers of a device sit on the same nets in a capacitance-only extraction, so make fold merges equal fingers into one instance with m and keeps every capacitor and every instance parameter (pre_layout=0 above all). The configuration signs off on this netlist through the cell's extracted key, and LVS and the capacitance check run on it.
     - pa_high at tt and ss_hot folded against unfolded, equal to five digits (doc/failures.md); the CI run of f5cccd5 took 1186 s against 4495 s, with each bench's cost in the README.
   * - W8
     - The range change on transistors had never finished: the controller as 2500 standard-cell transistors beside the extracted core needed more than two CPU hours, so the range pins were proven only on the model and the gate-level logic.
     - serious
     - The controller's routed gate netlist runs in Icarus through ngspice's d_cosim, behind bridges at vdd with 100 ps edges, beside the whole analog on transistors with the folded extracted core, and the power-up is counted with the carrier off. The standard-cell transistor form stays as make gates_check, outside CI.
     - Three runs at tt and ss_hot in CI, each from cold with the same host: range_change from high range to low (rows range_low_vdrain, range_drain_peak, range_clamp_wait, range_pout_low), range_return from low range to high (rows range_return_drain_peak, range_pout_high) and power_down from high range with the carrier on (rows power_down_drain, power_down_vdrain). Until they were split, one run went through all three in turn. In single-bench runs of 7b2dc43's circuit the clamp wait is 325.5 ns, the drain peaks at 2.19 and 1.95 V, Pout after the return is 10.96 and 9.58 dBm, and range_low_vdrain misses (0.543 and 0.548 V against 0.51 V, open item). As one run it took 21 to 26 CPU minutes. As three runs at tt (signoff sim of this circuit) the figures come back the same, clamp wait 325.5 ns, range_low_vdrain 0.5431 V, drain peaks 2.19 and 2.18 V, Pout 10.96 dBm after the return and 2.02 V of drain peak through the power-down, in 776, 714 and 670 CPU s, against a 15-minute aim for all of it. In the CI run of 5cf8230 they took 389, 357 and 305 CPU s at tt and 290, 275 and 238 s at ss_hot, so tt is still over the aim (open item range_change_cpu).
   * - W9
     - The test signal's crest factor was 4.93 dB over 768 chips, short of the specification's 5.7 dB, and was stated only as peak over rms.
     - minor
     - One 10 ms frame (38400 chips) at 64 samples a chip. It gives 5.31 dB peak over rms and 5.66 dB peak over the mean envelope, and both are printed. The signal is not shaped to reach 5.7 dB peak over rms.
     - The model bench prints crest_factor_db and peak_mean_db at every corner, and the datasheet states them.
   * - W10
     - On a fresh clone make pa_high stopped with no GDS of the switch core, because the bench targets depended on the netlists alone.
     - serious
     - Every make target that runs a bench depends on the netlists, the drawn core and its fold.
     - make pa_high on a fresh clone.
   * - X1
     - With the predistorter in the path the envelope reaches the drain late against the phase, because the DAC's hold adds half a sample and the block adds its latency to the envelope alone. Half a 30.72 MS/s sample left in gave about 34.5 dBc of ACPR1 with both tables.
     - serious
     - env_code is taken 48.17 ns ahead of the phase: the typical group delay, half a DAC sample and the block's two clocks. phase_pd is held with its code and delayed by the group delay, so that it meets vdrain.
     - make model_align at tt: the best ACPR1 lies 0.49 ns before the computed advance (53.77 against 53.38 dBc, 2.5 ms slice on the tables of the CI run of 5cf8230), within the 2 ns asked for. phase_pd with no delay cost 2.2 dB.
   * - X2
     - At eight samples a chip the held codes cap ACPR2 near 49 dBc, under the 50 dBc row.
     - serious
     - The block and the envelope DAC run at 61.44 MS/s, sixteen samples a chip.
     - The model bench prints acpr1_pd_dbc and acpr2_pd_dbc at 61.44 MS/s and acpr1_pd_ideal_dbc and acpr2_pd_ideal_dbc at the model's own rate: 53.43 / 53.22 against 54.14 / 53.89 dBc at tt, 46.59 / 50.34 against 46.53 / 50.62 dBc at ss_hot (CI run of df7b1bf, model fitted on the extracted core).
   * - X5
     - The predistortion runs and a second flow push CI towards its 40 minute limit.
     - serious
     - The two diagnostic variants run on a 2.5 ms slice beside the staircase, the per-corner retrain and the alignment check are make targets, and CI prints each bench's CPU seconds (tools/cpu_report.py).
     - The slice agreed with the whole frame within 0.35 dB at tt and ss_hot. The predistorted model runs cost 135 to 138 CPU s a corner (pd_cpu_s), and the CI run of df7b1bf took 1645 s on 8 cores, with each bench's CPU time in the README.
   * - X6
     - The transistor residual after the tt phase table is about 3.5 degrees at ss_hot, where AM/PM is larger, so a 2 degree row there would fail by design.
     - minor
     - Rows pd_amp_err and pd_phase_err hold at tt with the tt table. ss_hot is reported with the tt table and with its own, trained after that run's fit.
     - The model bench's predistorted staircase: 0.246 dB and 0.23 degrees at tt, 0.146 dB and 3.64 degrees at ss_hot with the tt table, 0.090 dB and 0.63 degrees with ss_hot's own (CI run of df7b1bf, extracted core).
   * - X7
     - In low range the high-range table would map 0.5 V above the 0.5 V clamp, and the 0.1 V floor under a 0.5 V peak caps ACPR near 40 dBc.
     - minor
     - Bank 1 holds a low-range table with full scale at env_in 0.5 V. The predistortion rows are for high range, and low range is reported.
     - acpr1_low_dbc and acpr1_low_pd_dbc at every corner: 36.17 and 39.84 dBc at tt, 34.30 and 37.55 dBc at ss_hot (CI run of df7b1bf, 2.5 ms slice).
   * - X8
     - One register set written an entry at a time leaves the two tables disagreeing during a rewrite, with no sign to the host of when segments switch.
     - minor
     - Two banks. bank_sel chooses the bank on one edge, both ends of both tables are read from it on that edge, and writes go to the idle bank.
     - The predistorter's logic bench rewrites the idle bank during a stream of codes, swaps banks and checks every output sample against one bank, on the RTL and on the routed gate netlist: no failure in 40185 samples with 607 writes on the gates (CI run of df7b1bf). The planted fault predistort_write_active, a write into the serving bank, fails it.
   * - X10
     - Two missed stretch rows stood only in the datasheet, with the best corner's figure.
     - minor
     - acpr1_stretch and am_pm are project rows in signoff/pending with their worst figures and corners.
     - signoff/pending as CI prints it.
   * - X11
     - env_clamp's operating point converges only through ngspice's transient fallback, which could leave the clamp comparator unsettled at the start of the sweep.
     - minor
     - Nodesets did not remove the fallback (doc/failures.md). The bench prints the comparator's output at the first point of each sweep, where it must be low.
     - Rows clamp_start_lo, clamp_start_hi and clamp_start_hi_mm at every corner, vref value and mismatch sample: 4.5e-12 to 8.5e-9 V against 0.1 V (CI run of df7b1bf, schematic).
   * - X3
     - A fixed network cannot keep C1 at its class E optimum from 1710 to 1980 MHz, which asks 14% more at 1710 MHz.
     - minor
     - The network is kept, since it does not sit at that optimum and the band rows hold. classe.py takes the carrier frequency.
     - Rows b3_* and b1_edge_* at every corner and band_edge_* at ss_hot (pa_high and pa_low through the carrier parameter): 9.71 to 9.74 dBm and 45.2 to 45.8% across Band III at ss_hot, 9.47 dBm and 21.1% at 1980 MHz (signoff sim, extracted core). classe.py gives C1 1.303, 1.248, 1.160 and 1.125 pF at 1710, 1785, 1920 and 1980 MHz.
   * - X4
     - The one carrier trap leaves 1.3 to 1.7 ohm at vdrain across Band III, and sets that serve both bands lower the envelope loop's load pole.
     - serious
     - Open: the traps and the loop's compensation are to be sized together (open item drain_supply_design). The impedance is printed and held against its aims.
     - vdrain_z at every corner, rows z_b1, z_b3, z_h2 and z_h3: Band III reads 1.23 to 2.30 ohm against 0.8 (open), Band I 0.65 to 0.73 ohm except 1.20 ohm at ff_cold (open). The planted fault trap_cap_slip moves z_b1 to 1.35 ohm at ss_hot. pa_high prints the ripple at 1710 and 1785 MHz (row b3_ripple).
   * - X9
     - The carrier frequency was written into measure.py and the sweep deck, and the coil model keeps its series resistance from 1.95 GHz.
     - minor
     - pa_high and pa_low take the carrier from a deck parameter and print it, the post measures at it and fails without it, and the model bench's sweep deck and classe.py take it as an argument. The coils keep their 1.95 GHz resistance (Q 13.2 at 1710 MHz).
     - tests/test_measure.py measures a synthetic record of known power at 1747.5 MHz; every figure at 1.95 GHz reads as before (pa_high and pa_low at four corners against the CI run of 077f11f).
   * - Y1
     - At ss_hot with vdd at 1.32 V, ACPR1 read 33.09 dBc: harder drive widened the Vout/Vdd spread to 16.5%.
     - minor
     - High-range follower with 140 ohm in its source lifts vcas mid-envelope.
     - Row acpr1_vdd_high.
