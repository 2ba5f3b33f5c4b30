out-of-band iip3: 1.010 ghz gain first, then two tones at 1.10 and 1.19 ghz, code 32
.include fixture.inc

.param code=32
.param tone_dbm=-30
.param pair_dbm=-30
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param pair_amp={sqrt(2*100*1e-3*10**(pair_dbm/10))}
.param switch_time=130n

* tone alone until switch_time, then the pair
bsp sp 0 v = (time < switch_time) ? tone_amp*sin(2*pi*1.010e9*time) : pair_amp*(sin(2*pi*1.10e9*time) + sin(2*pi*1.19e9*time))
bsn sn 0 v = -v(sp)

.tran 2p 250n 0 10p

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.read)
run
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let rd = v(xdut.read)
set wr_singlescale
set wr_vecnames
wrdata if.txt ifi ifq rd
.endc
.end
