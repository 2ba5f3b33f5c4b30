charge sampler main function: 1.010 ghz tone, code 32
.include spice/charge_sampler.spice

.param pin_dbm=-30
.param fin=1.010e9
.param amp={2*sqrt(2*100*1e-3*10**(pin_dbm/10))}

* supply and reference
vdd vdd 0 {vdd}
ibias 0 iref dc 50u
rbias iref 0 1meg
cbias iref 0 1p

* 100 ohm differential source, ac-coupled
vsp sp 0 dc 0 sin(0 {amp/2} {fin})
vsn sn 0 dc 0 sin(0 {-amp/2} {fin})
rsp sp sp1 50
rsn sn sn1 50
ccp sp1 rfp 100p
ccn sn1 rfn 100p

* 2 ghz clock through 50 ohm, 30 ps edges
vckp ckp 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
vckn ckn 0 pulse({vdd} 0 0 30p 30p 220p 500p)
rckp ckp clkp 50
rckn ckn clkn 50

* code 32
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* adc input capacitance
cifip ifip 0 1p
cifin ifin 0 1p
cifqp ifqp 0 1p
cifqn ifqn 0 1p

xdut vdd 0 rfp rfn clkp clkn iref code5 code4 code3 code2 code1 code0 ifip ifin ifqp ifqn charge_sampler

.include bench/phase_start.inc

.tran 2p 250n 0 10p
.meas tran supply_avg avg i(vdd) from=150n to=250n
.meas tran power_mw param='-supply_avg*vdd*1000'

.control
set num_threads=1
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.read) i(vdd)
run
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let rd = v(xdut.read)
set wr_singlescale
set wr_vecnames
wrdata if.txt ifi ifq rd
.endc
.end
