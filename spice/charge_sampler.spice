* quadrature band-pass fir charge sampler, top level

.subckt charge_sampler vdd vss rfp rfn clkp clkn iref code5 code4 code3 code2 code1 code0
+ ifip ifin ifqp ifqn frame

xterm rfp rfn vcmi vss termination
xbias vdd vss iref ign vcmi vcmo bias
xgm vdd vss rfp rfn outp outn vcmo ign transconductor
xsw vdd vss outp outn csip csin csqp csqn ifip ifin ifqp ifqn vcmo
+ phi_ip phi_qn phi_in phi_qp dump read reset switch_bank
xphase vdd vss clkp clkn phi_ip phi_qn phi_in phi_qp dump read reset frame phase_generator

* four sampling legs
xcip csip vdd vss code5 code4 code3 code2 code1 code0 cap_array
xcin csin vdd vss code5 code4 code3 code2 code1 code0 cap_array
xcqp csqp vdd vss code5 code4 code3 code2 code1 code0 cap_array
xcqn csqn vdd vss code5 code4 code3 code2 code1 code0 cap_array

* estimated wiring between blocks
cwrfp rfp vss 20f
cwrfn rfn vss 20f
cwop outp vss 15f
cwon outn vss 15f
cwip csip vss 10f
cwin csin vss 10f
cwqp csqp vss 10f
cwqn csqn vss 10f
cwphi1 phi_ip vss 20f
cwphi2 phi_qn vss 20f
cwphi3 phi_in vss 20f
cwphi4 phi_qp vss 20f
cwdump dump vss 20f
cwread read vss 30f
cwreset reset vss 30f
cwvcmo vcmo vss 40f
cwifip ifip vss 10f
cwifin ifin vss 10f
cwifqp ifqp vss 10f
cwifqn ifqn vss 10f
cwframe frame vss 10f

.ends charge_sampler
