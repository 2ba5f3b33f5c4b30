bias and transconductor start-up from a supply ramp, no initial conditions

* 20 ns supply ramp
vsup vdd 0 pwl(0 0 20n {vdd})

* bench reference with its source impedance
ibias 0 iref dc 50u
rbias iref 0 1meg
cbias iref 0 1p

* 100 ohm differential source at rest, ac-coupled through 100 pF per side
rsp sp sp1 50
rsn sn sn1 50
vsp sp 0 0
vsn sn 0 0
ccp sp1 rfp 100p
ccn sn1 rfn 100p

xbias vdd 0 iref ign vcmi vcmo bias
xterm rfp rfn vcmi 0 termination
xgm vdd 0 rfp rfn outp outn vcmo ign transconductor

* sampling capacitance on each output
clp outp 0 1.9p
cln outn 0 1.9p

.control
set num_threads=1
save vcmi vcmo outp outn
tran 0.1n 1.5u
linearize vcmi vcmo outp outn

* final values from the last 100 ns
let outcm = (v(outp) + v(outn)) / 2
let late = time ge 1.4u
let vcmi_final = mean(v(vcmi) * late) / mean(late)
let vout_cm = mean(outcm * late) / mean(late)
let vcmo_final = mean(v(vcmo) * late) / mean(late)

* last time either condition is missed, counted from the start of the ramp
let off_vcmi = abs(v(vcmi) - vcmi_final) gt 0.01 * vcmi_final
let off_out = abs(outcm - v(vcmo)) gt 0.05
let vcmi_ns = vecmax(time * off_vcmi) * 1e9
let startup_ns = vecmax(time * ((off_vcmi + off_out) gt 0)) * 1e9
print startup_ns vcmi_ns vout_cm vcmi_final vcmo_final
.endc
.end
