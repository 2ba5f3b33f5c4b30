* bias currents and common-mode references

.subckt bias vdd vss iref ign vcmi vcmo

* reference mirror
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ long l for matching, vgs near 0.75 v at 50 ua
xn1 pd0 iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1:1 copy into the pmos diode
xp0 pd0 pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ pmos diode at 50 ua
xp1 ign pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ two units give 100 ua into ign
xp2 ign pd0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* common-mode ladder, vcmi = 2 vdd/3 and vcmo = vdd/3
* unit: w=2 l=8 gives 160 ohm heads + 1340 ohm body = 1.5 kohm, so the ladder
* draws 200 ua and vcmo sees 2 kohm, low enough for the reset charge of four legs
xr1 vdd l1 vss sky130_fd_pr__res_high_po w=2 l=8
xr2 l1 vcmi vss sky130_fd_pr__res_high_po w=2 l=8
xr3 vcmi l3 vss sky130_fd_pr__res_high_po w=2 l=8
xr4 l3 vcmo vss sky130_fd_pr__res_high_po w=2 l=8
xr5 vcmo l5 vss sky130_fd_pr__res_high_po w=2 l=8
xr6 l5 vss vss sky130_fd_pr__res_high_po w=2 l=8

* reference decoupling
xcv1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf each, holds vcmo through the reset
xcv2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcv3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ input common mode
xci ign vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters mirror noise into the transconductor

* estimated wiring
cw1 ign vss 20f
cw2 vcmo vss 30f
cw3 vcmi vss 20f

.ends bias
