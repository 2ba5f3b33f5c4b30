* supply ramp from 0 to vdd in 20 ns, nothing set by .ic
vdd vdd 0 pwl(0 0 20n {vdd})
