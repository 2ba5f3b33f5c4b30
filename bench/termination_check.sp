termination check
.param vdd=1.8
vcm vcmi 0 0.9
vt rfp 0 dc 0.9 ac 1
vn rfn 0 0.9
xdut rfp rfn vcmi 0 termination
vsup vd 0 {vdd}
.control
ac lin 2 1e9 1.01e9
let rin = real(1/(-i(vt)))

print rin
.endc
.end
