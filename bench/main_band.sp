charge sampler at lo 0.5 ghz: 1 ghz clock, 0.510 ghz tone at -30 dbm, code 32, dividers starting in slot 14
.param code=32
.param tone_dbm=-30

.include fixture_band.inc
.include code.inc
.include supply.inc
.include phase_start.inc
.include tone_band.inc

* the start-up leaves the if pins within 0.005 db by 100 ns, so 25 samples are read from 100 to 300 ns
.tran 2p 300n 0 10p

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(frame) v(vdd) i(vdd)
run
rusage trantime
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
set wr_singlescale
set wr_vecnames
wrdata if.txt ifi ifq frame
meas tran supply_avg avg i(vdd) from=100n to=300n
meas tran supply_v avg v(vdd) from=100n to=300n
let power_mw = -supply_avg * supply_v * 1000
print power_mw
.endc
.end
