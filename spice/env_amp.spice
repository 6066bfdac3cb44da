.subckt env_amp env_in vref vdrain en pass_en clamp_lo vdd vmod vpass vss

xbias en pass_en clamp_lo pbias nbias release hold lo lo_b vdd vmod vss bias

xclamp env_div fb_div vref lo lo_b hold vset vfb pbias vmod vss clamp

xopamp vset vfb gate vdrain pbias nbias vmod vss opamp

xpass gate release env_in env_div fb_div vdrain pbias vpass vmod vss vref pass_stage

.ends env_amp
