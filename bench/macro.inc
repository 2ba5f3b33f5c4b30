* shared bench around the macro: reference, source, adc load
* fixture.inc and fixture_band.inc add the clock; a deck adds the supply, drives the code pins (code.inc, or the trim logic), drives sp and sn (source emf of each side) and starts the phase generator

.include spice/charge_sampler.spice


* reference current with its source impedance
ibias 0 iref dc 50u
rbias iref 0 1meg
cbias iref 0 1p

* 100 ohm differential source, ac-coupled
rsp sp sp1 50
rsn sn sn1 50
ccp sp1 rfp 100p
ccn sn1 rfn 100p

* adc input capacitance
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p

* adc clock pin
cframe frame 0 20f

xdut vdd 0 rfp rfn clkp clkn iref code5 code4 code3 code2 code1 code0 ifip ifin ifqp ifqn frame charge_sampler

