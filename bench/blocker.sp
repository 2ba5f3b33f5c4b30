blocker desense: 1.010 ghz gain, then the same tone under a -27 dbm blocker at 1.1 ghz, code 32
.include fixture.inc

.param code=32
.param tone_dbm=-40
.param blocker_dbm=-27
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
.param blocker_amp={sqrt(2*100*1e-3*10**(blocker_dbm/10))}
.param switch_time=130n

bsp sp 0 v = tone_amp*sin(2*pi*1.010e9*time) + ((time < switch_time) ? 0 : blocker_amp*sin(2*pi*1.1e9*time))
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
