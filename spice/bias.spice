* bias current and common-mode references

.subckt bias vdd vss iref ign vcmi vcmo

* reference, 50 uA from the bench
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ long l for matching

* pmos reference, 50 uA
xn1 pref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpm pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide so that xn1 keeps its drain voltage at ss_cold

* transconductor bias, two units give 100 uA
xpi1 ign pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpi2 ign pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* input common mode from a replica of the input device
* xir is 1/50 of an input device at 1/50 of its current, and xrr is 50 times the input
* degeneration plus about 0.25 V for the tail, so vcr sits where the pair needs its gates
xpr vcr pref vdd vdd sky130_fd_pr__pfet_01v8 w=46.4 l=1 nf=8 ad=6.728 as=8.41 pd=48.72 ps=60.9 $ 58 uA
xir vcr vcr vrr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrr vrr vss vss sky130_fd_pr__res_high_po w=1 l=21.58 $ 7.4 kohm

* vcmi buffer, a pmos pass device held to vcr by an nmos-input amplifier
* an nmos follower would need its gate above vdd at ss_cold and 1.7 V
xba bd vcmi bt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb bg vcr bt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbla bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the input range up to 1.3 V at ss_cold
xblb bg bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbt bt nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xbp vcmi bg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ several mA while the input couplings charge
xbq vcmi nd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 100 uA keeps the pass device conducting
xpd nd pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcvi vcmi vss sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 $ 1.8 pF

* output common mode, vdd/3 from a ladder of six 1.5 kohm units
* 2 kohm at vcmo, low enough for the reset charge of four legs
xr1 vdd l1 vss sky130_fd_pr__res_high_po w=2 l=8
xr2 l1 l2 vss sky130_fd_pr__res_high_po w=2 l=8
xr3 l2 l3 vss sky130_fd_pr__res_high_po w=2 l=8
xr4 l3 vcmo vss sky130_fd_pr__res_high_po w=2 l=8
xr5 vcmo l5 vss sky130_fd_pr__res_high_po w=2 l=8
xr6 l5 vss vss sky130_fd_pr__res_high_po w=2 l=8
xcvo1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, holds vcmo through the reset
xcvo2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reference decoupling
xci ign vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ filters mirror noise into the transconductor

* estimated wiring
cw1 ign vss 20f
cw2 vcmo vss 30f
cw3 vcmi vss 20f

.ends bias
