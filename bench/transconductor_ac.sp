transconductor gm, output resistance, noise, supply, core iip3 and output common mode
.options sparse
.param pin_dbm=-20
.csparam pin_dbm={pin_dbm}
.param tone={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

vsup vdd 0 {vdd}

* a bias block for each copy, each on the bench reference with its source impedance
ibias1 0 iref1 dc 50u
rbias1 iref1 0 1meg
cbias1 iref1 0 1p
xbias1 vdd 0 iref1 ign1 vcmi vcmo bias
ibias2 0 iref2 dc 50u
rbias2 iref2 0 1meg
cbias2 iref2 0 1p
xbias2 vdd 0 iref2 ign2 vcmi2 vcmo2 bias

* held outputs: 100 ohm differential source, ac coupled, output currents read in 0 V sources
* bench resistors are noiseless, so rn_ohm is the block's own noise
vs sp sm dc 0 ac 1 sin(0 {tone} 1.10g)
vs2 sm sn dc 0 sin(0 {tone} 1.19g)
rsgnd sn 0 1g noisy=0
rsp sp ap 50 noisy=0
rsn sn an 50 noisy=0
ccp ap inp 100p
ccn an inn 100p
rtp inp vcmi 50 noisy=0
rtn inn vcmi 50 noisy=0
vdd1 vdd vdd1 0
xdut vdd1 0 inp inn outp outn vcmo ign1 transconductor

* the outputs are held by 1 uF rather than tied to vcmo, so that the common-mode loop
* sets their dc level and the tail current as it does in the macro
vop outp holdp dc 0 ac 0
von outn holdn dc 0 ac 0
chp holdp 0 1u
chn holdn 0 1u

* differential output current as a voltage, for .noise
hop nop 0 vop 1
hon nout nop von -1

* free outputs on the sampling capacitance
rt2p in2p vcmi2 50
rt2n in2n vcmi2 50
vdd2 vdd vdd2 0
cl2p out2p 0 1.9p
cl2n out2n 0 1.9p
xfree vdd2 0 in2p in2n out2p out2n vcmo2 ign2 transconductor

* thermometer for 4kT
vth th1 0 dc 0 ac 1
rth th1 th 1k

.control
set num_threads=1

noise v(nout) vs lin 1 1.01e9 1.01e9
let sout = onoise_spectrum^2
set dutnoise = $curplot
noise v(th) vth lin 1 1.01e9 1.01e9
let fourkt = onoise_spectrum^2/1e3
set thermometer = $curplot

save vdd2#branch vop#branch von#branch inp inn outp out2p out2n vcmo2
ac lin 1 1.01e9 1.01e9
let gm_ms = mag(vop#branch/(v(inp)-v(inn)))*1e3
let gdiff = mag((vop#branch-von#branch)/(v(inp)-v(inn)))
let rn_ohm = {$dutnoise}.sout/gdiff^2/{$thermometer}.fourkt
set gmplot = $curplot

alter vs acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter von acphase=180
ac lin 1 1e7 1e7
let rout_kohm = 1/real(-vop#branch/v(outp))/1e3
let cout_ff = imag(-vop#branch/v(outp))/(2*pi*1e7)*1e15
set routplot = $curplot
ac lin 1 1e8 1e8
let cout_100mhz_ff = imag(-vop#branch/v(outp))/(2*pi*1e8)*1e15
set coutplot = $curplot
alter vop acmag=0
alter von acmag=0
alter vs acmag=1

tran 5p 105n 0 5p
linearize out2p out2n vcmo2 vdd2#branch vop#branch von#branch
let window = (time ge 4.9975n)*(time le 104.9975n)
let count = mean(window)
let supply_ma = mean(vdd2#branch*window)/count*1e3
let vout_cm = mean((v(out2p)+v(out2n))/2*window)/count
let vout_cm_error_mv = abs(vout_cm - mean(v(vcmo2)*window)/count)*1e3
let idiff = vop#branch-von#branch
let c1 = mean(idiff*cos(2*pi*1.10e9*time)*window)/count
let s1 = mean(idiff*sin(2*pi*1.10e9*time)*window)/count
let c2 = mean(idiff*cos(2*pi*1.19e9*time)*window)/count
let s2 = mean(idiff*sin(2*pi*1.19e9*time)*window)/count
let c3 = mean(idiff*cos(2*pi*1.01e9*time)*window)/count
let s3 = mean(idiff*sin(2*pi*1.01e9*time)*window)/count
let fund = sqrt((c1^2+s1^2+c2^2+s2^2)/2)
let im3 = sqrt(c3^2+s3^2)
let iip3_core_dbm = pin_dbm+10*log10(fund/im3)

let gm_ms = {$gmplot}.gm_ms
let rout_kohm = {$routplot}.rout_kohm
let cout_ff = {$routplot}.cout_ff
let cout_100mhz_ff = {$coutplot}.cout_100mhz_ff
let rn_ohm = {$gmplot}.rn_ohm
print gm_ms rout_kohm cout_ff cout_100mhz_ff rn_ohm supply_ma vout_cm vout_cm_error_mv iip3_core_dbm
.endc
.end
