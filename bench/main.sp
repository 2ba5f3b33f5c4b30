charge sampler main function: 1.010 ghz tone at -30 dbm, code 32
.include fixture.inc

.param code=32
.param pin_dbm=-30
.param amp={sqrt(2*100*1e-3*10**(pin_dbm/10))}

* emf of each side is the terminated differential amplitude
vsp sp 0 dc 0 sin(0 {amp} 1.010e9)
vsn sn 0 dc 0 sin(0 {-amp} 1.010e9)

.tran 2p 250n 0 10p

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.read) v(vdd) i(vdd)
run
rusage trantime
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let rd = v(xdut.read)
set wr_singlescale
set wr_vecnames
wrdata if.txt ifi ifq rd
meas tran supply_avg avg i(vdd) from=150n to=250n
meas tran supply_v avg v(vdd) from=150n to=250n
let power_mw = -supply_avg * supply_v * 1000
print power_mw
.endc
.end
