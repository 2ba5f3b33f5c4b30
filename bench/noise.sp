noise estimate: .noise spectra of termination and transconductor, source transfer and gm at 1.010 ghz

vdd vdd 0 {vdd}
vcmo vcmo 0 {vdd/3}
ibias 0 iref dc 50u
rbias iref 0 1meg
cbias iref 0 1p
xbias vdd 0 iref ign vcmi vcmo_bias bias

* 100 ohm differential source, balanced about ground, ac-coupled
* the source resistors are silent here because this ngspice reads an instance temp as
* temp plus tnom in resistor noise; the post script puts in the source at 290 K from source_gain
vin emf 0 dc 0 ac 1
esp sp 0 emf 0 0.5
esn sn 0 emf 0 -0.5
rsp sp sp1 50 noisy=0
rsn sn sn1 50 noisy=0
ccp sp1 rfp 100p
ccn sn1 rfn 100p

xterm rfp rfn vcmi 0 termination
xgm vdd 0 rfp rfn outp outn vcmo ign transconductor

* outputs held at vcmo, short-circuit currents read through noiseless ccvs
vop outp vcmo 0
von outn vcmo 0
hop senp 0 vop 1
hon senn 0 von 1

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(senp,senn) vin dec 50 1e6 40e9 1
setplot noise1
wrdata noise_spectra.txt all

save senp senn rfp rfn
ac dec 50 1e6 40e9
let source_gain = mag(v(senp) - v(senn))
wrdata noise_gain.txt source_gain

ac lin 1 1.01e9 1.01e9
let gm = mag((v(senp) - v(senn)) / (v(rfp) - v(rfn)))
let temperature_c = gm * 0 + $temp
wrdata noise_gm.txt gm temperature_c
.endc
.end
