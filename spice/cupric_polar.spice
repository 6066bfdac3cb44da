* cupric_polar: EER class E power amplifier with its range controller

.subckt cupric_polar rf_in env_in vref rf_out range_hi en_req clk rst_n vdd vmod vpass vss

* RANGE CONTROLLER, STANDARD CELLS ON VDD
xctrl clk rst_n range_hi en_req seg_en3 seg_en2 seg_en1 seg_en0 clamp_lo en pass_en vdd vss range_ctrl

xanalog rf_in env_in vref rf_out seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo en pass_en vdd vmod vpass vss
+ polar_analog

.ends cupric_polar
