* polar_analog: EER class E power amplifier below the range controller

.subckt polar_analog rf_in env_in vref rf_out seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo en pass_en
+ vdd vmod vpass vss

xlimiter rf_in carrier vdd vss rf_limiter

xcore carrier seg_en0 seg_en1 seg_en2 seg_en3 clamp_lo drain vdrain vdd vmod vss pa_core

xload drain vdrain rf_out vss load_net

xenv env_in vref vdrain en pass_en clamp_lo vdd vmod vpass vss env_amp

.ends polar_analog
