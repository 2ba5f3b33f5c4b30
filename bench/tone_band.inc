* 0.510 ghz tone of available power tone_dbm, emf of each side of the 100 ohm source
.param tone_amp={sqrt(2*100*1e-3*10**(tone_dbm/10))}
vsp sp 0 dc 0 sin(0 {tone_amp} 0.510e9)
vsn sn 0 dc 0 sin(0 {-tone_amp} 0.510e9)
