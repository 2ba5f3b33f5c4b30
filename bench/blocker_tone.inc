* 1.010 ghz tone throughout, and the 1.1 ghz blocker from switch_time
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param blocker_amp={sqrt(2*100*1e-3*10**(blocker_dbm/10))}
bsp sp 0 v = tone_amp*sin(2*pi*1.010e9*time) + ((time < switch_time) ? 0 : blocker_amp*sin(2*pi*1.1e9*time))
bsn sn 0 v = -v(sp)
