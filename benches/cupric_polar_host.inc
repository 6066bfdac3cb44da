* cupric_polar from cold under its range controller in d_cosim: the kit's cells, the supplies,
* the host's clock, reset and requests, the envelope at full scale and the carrier.
* Included by range_change and power_down, which set the times of the requests.
.include ../build/netlist/rf_limiter.spice
.include ../build/netlist/seg_predriver.spice
.include ../build/netlist/switch_core.spice
.include ../build/netlist/cas_bias.spice
.include ../build/netlist/coil.spice
.include ../build/netlist/load_net.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/opamp.spice
.include ../build/netlist/clamp.spice
.include ../build/netlist/pass_stage.spice
.include ../spice/pa_core.spice
.include ../spice/env_amp.spice
.include ../spice/polar_analog.spice
.include ../spice/cupric_polar.spice

* RANGE CONTROLLER IN ICARUS
* range_ctrl with the pins that cupric_polar gives it, holding the routed gate netlist
* (tb/range_ctrl_cosim.sv) in d_cosim. One threshold at vdd/2 keeps the clock from
* passing through an unknown state that the cell models would latch.
.subckt range_ctrl clk rst_n range_hi en_req seg_en3 seg_en2 seg_en1 seg_en0 clamp_lo en pass_en vdd vss
cclk clk vss 3f $ input pins of the first cells
crst rst_n vss 3f
crange range_hi vss 3f
creq en_req vss 3f
ain [clk rst_n range_hi en_req] [clk_d rst_n_d range_hi_d en_req_d] ctrl_in
alogic [clk_d rst_n_d range_hi_d en_req_d] [seg3_d seg2_d seg1_d seg0_d clamp_d en_d pass_d] ctrl_logic
aout [seg3_d seg2_d seg1_d seg0_d clamp_d en_d pass_d] [seg_en3 seg_en2 seg_en1 seg_en0 clamp_lo en pass_en] ctrl_out
.ends range_ctrl

* The output delay is a flip-flop's clock to Q plus the output buffer (about 0.35 ns at tt),
* and the 100 ps edges are a buf_1 into the 20 fF of a level shifter or NAND input. The
* bridges hold the corner's vdd from time zero while the rail ramps, which no figure sees.
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/range_ctrl_cosim.vvp"] delay=0.35n
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* SUPPLIES FROM COLD
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvmod vmod 0 pwl(0 0 0.5u {vmod})
vvpass vpass 0 pwl(0 0 0.5u {vmod})

* HOST: 30.72 MHZ CLOCK, RESET, REQUESTS
* The deck that includes this file sets t_request and t_off_request (en_req rises and falls),
* t_low_request and t_high_request (range_hi falls and rises) and t_carrier. Each request
* changes 12 to 23 ns before the clock edge that samples it (the edges fall on whole periods
* of 32.552 ns), and the controller acts two edges later. The counted power-up ends with the
* clamp released at 6.28 us.
vclk clk_s 0 pulse(0 {vdd} 0 200p 200p 16.08n 32.552n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 0.55u 0 0.551u {vdd})
rrst rst_s rst_n 1k
ven_req en_req_s 0 pwl(0 0 {t_request} 0 {t_request+1n} {vdd} {t_off_request} {vdd} {t_off_request+1n} 0)
ren_req en_req_s en_req 1k
vrange range_s 0 pwl(0 {vdd} {t_low_request} {vdd} {t_low_request+1n} 0 {t_high_request} 0 {t_high_request+1n} {vdd})
rrange range_s range_hi 1k

* ENVELOPE AT FULL SCALE, SO THAT THE CLAMP SETS VDRAIN IN LOW RANGE
venv env_s 0 pwl(0 0 0.5u 1.0)
renv env_s env_in 50
vvref vref_s 0 pwl(0 0 0.5u 1.0)
rvref vref_s vref 100

* CARRIER, 0 DBM AVAILABLE FROM 50 OHM
vcarrier carrier_s 0 sin(0 0.6325 1.95g {t_carrier})
rcarrier carrier_s rf_in 50

xdut rf_in env_in vref rf_out range_hi en_req clk rst_n vdd vmod vpass 0 cupric_polar
rload rf_out 0 50
