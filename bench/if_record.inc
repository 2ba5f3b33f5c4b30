* the if pins and frame into if.txt until record_stop, and the supply power over 150 to 250 ns
.tran 2p {record_stop} 0 10p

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
meas tran supply_avg avg i(vdd) from=150n to=250n
meas tran supply_v avg v(vdd) from=150n to=250n
let power_mw = -supply_avg * supply_v * 1000
print power_mw
.endc
