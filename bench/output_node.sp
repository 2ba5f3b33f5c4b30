output node and leg capacitance, every switch open, code 32
.include spice/charge_sampler.spice

vdd vdd 0 {vdd}
ibias 0 iref dc 50u
rbias iref 0 1meg
cbias iref 0 1p

* switches open
vphase phase_low 0 0
vc5 code5 0 {vdd}
vc0 code0 0 0

xterm rfp rfn vcmi 0 termination
xbias vdd 0 iref ign vcmi vcmo bias
xgm vdd 0 rfp rfn outp outn vcmo ign transconductor
xsw vdd 0 outp outn csip csin csqp csqn ifip ifin ifqp ifqn vcmo
+ phase_low phase_low phase_low phase_low phase_low phase_low phase_low switch_bank
xcip csip vdd 0 code5 code0 code0 code0 code0 code0 cap_array
xcin csin vdd 0 code5 code0 code0 code0 code0 code0 cap_array
xcqp csqp vdd 0 code5 code0 code0 code0 code0 code0 cap_array
xcqn csqn vdd 0 code5 code0 code0 code0 code0 code0 cap_array
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p

* top-level wiring of the output and one leg
cwop outp 0 15f
cwon outn 0 15f
cwip csip 0 10f

* differential test current into the outputs, and a test current into one leg
iop 0 outp dc 0 ac 1
ion outn 0 dc 0 ac 1
ileg 0 csip dc 0 ac 0

.control
set num_threads=1
ac lin 1 100e6 100e6
let yout = 1 / (v(outp) - v(outn))
let cp = 2 * imag(yout) / (2 * pi * 100e6)
alter iop acmag=0
alter ion acmag=0
alter ileg acmag=1
ac lin 1 100e6 100e6
let cs = imag(1 / v(csip)) / (2 * pi * 100e6)
let cp_ff = ac1.cp * 1e15
let cs_pf = cs * 1e12
let cp_over_cs = ac1.cp / cs
print cp_ff cs_pf cp_over_cs
.endc
.end
