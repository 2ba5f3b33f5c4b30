* the macro on its bench with a 2 ghz clock
.include macro.inc

* 2 ghz clock through 50 ohm, 30 ps edges, clkp high until 200 ps
vckp ckp 0 pulse({vdd} 0 200p 30p 30p 220p 500p)
vckn ckn 0 pulse(0 {vdd} 200p 30p 30p 220p 500p)
rckp ckp clkp 50
rckn ckn clkn 50

