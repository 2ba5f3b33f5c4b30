* the macro on its bench with a 1 ghz clock, for the lo at 0.5 ghz
.include macro.inc

* 1 ghz clock through 50 ohm, 30 ps edges, clkp high until 200 ps
vckp ckp 0 pulse({vdd} 0 200p 30p 30p 470p 1000p)
vckn ckn 0 pulse(0 {vdd} 200p 30p 30p 470p 1000p)
rckp ckp clkp 50
rckn ckn clkn 50

