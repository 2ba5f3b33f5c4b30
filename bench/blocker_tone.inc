* 1.010 ghz tone throughout, and the 1.1 ghz blocker from blocker_on, raised over ramp_time
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param blocker_amp={sqrt(2*100*1e-3*10**(blocker_dbm/10))}
.func blocker_rise(x) {x <= 0 ? 0 : (x >= 1 ? 1 : 0.5 - 0.5*cos(pi*x))}
bsp sp 0 v = tone_amp*sin(2*pi*1.010e9*time) + blocker_amp*blocker_rise((time - blocker_on)/ramp_time)*sin(2*pi*1.1e9*time)
bsn sn 0 v = -v(sp)
