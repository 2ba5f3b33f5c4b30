* 1.010 ghz tone alone until switch_time, then the pair at 1.10 and 1.19 ghz
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param pair_amp={sqrt(2*100*1e-3*10**(pair_dbm/10))}
bsp sp 0 v = (time < switch_time) ? tone_amp*sin(2*pi*1.010e9*time) : pair_amp*(sin(2*pi*1.10e9*time) + sin(2*pi*1.19e9*time))
bsn sn 0 v = -v(sp)
