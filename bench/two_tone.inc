* 1.010 ghz tone from tone_on to tone_off, and the pair at 1.10 and 1.19 ghz at pair_low_dbm from
* pair_on, at pair_high_dbm from pair_step and off from pair_off
* every change is a raised-cosine ramp over ramp_time, so no step of the source reaches a window
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param low_amp={sqrt(2*100*1e-3*10**(pair_low_dbm/10))}
.param high_amp={sqrt(2*100*1e-3*10**(pair_high_dbm/10))}
.func pair_rise(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
bsp sp 0 v = tone_amp*(pair_rise((time - tone_on)/ramp_time) - pair_rise((time - tone_off)/ramp_time))*sin(2*pi*1.010e9*time)
+ + (low_amp*pair_rise((time - pair_on)/ramp_time) + (high_amp - low_amp)*pair_rise((time - pair_step)/ramp_time)
+ - high_amp*pair_rise((time - pair_off)/ramp_time))*(sin(2*pi*1.10e9*time) + sin(2*pi*1.19e9*time))
bsn sn 0 v = -v(sp)
