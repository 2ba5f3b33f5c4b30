leg capacitance at code 32, for the kt/c terms of the noise estimate

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* one leg at vcmo, driven by an ac current
vleg bias 0 {vdd/3}
rleg bias top 1g
ileg 0 top dc 0 ac 1
xleg top vdd 0 high low low low low low cap_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 100e6 100e6
let cs = imag(1 / v(top)) / (2 * pi * 100e6)
let cs_pf = cs * 1e12
wrdata noise_leg.txt cs
print cs_pf
.endc
.end
