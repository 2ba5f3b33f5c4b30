* one sampling-capacitor leg, written by tools/gen_cap_array.py (do not edit by hand)

.subckt cap_array top vdd vss b5 b4 b3 b2 b1 b0

* unit: 2 ff/um2 * (3.86 + 0.15)^2 = 32.2 ff, so code 32 gives 56 units = 1.80 pf
* fixed part of 24 units keeps codes 0 and 63 at +7.3 and -3.8 db about code 32
xcf1 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf2 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf3 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf4 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf5 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf6 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf7 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf8 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf9 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf10 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf11 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf12 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf13 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf14 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf15 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf16 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf17 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf18 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf19 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf20 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf21 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf22 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf23 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xcf24 top vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86

* bit 5, 32 units
xc5_1 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_2 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_3 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_4 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_5 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_6 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_7 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_8 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_9 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_10 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_11 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_12 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_13 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_14 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_15 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_16 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_17 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_18 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_19 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_20 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_21 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_22 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_23 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_24 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_25 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_26 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_27 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_28 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_29 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_30 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_31 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_32 top bot5 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn5 bot5 b5 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ grounds the group, r*c of 48 ohm * 1 pf
xp5 bot5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw5 bot5 vss 8.5f $ estimated wiring

* bit 4, 16 units
xc4_1 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_2 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_3 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_4 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_5 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_6 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_7 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_8 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_9 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_10 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_11 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_12 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_13 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_14 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_15 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_16 top bot4 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn4 bot4 b4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ grounds the group, r*c of 48 ohm * 1 pf
xp4 bot4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw4 bot4 vss 4.5f $ estimated wiring

* bit 3, 8 units
xc3_1 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_2 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_3 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_4 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_5 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_6 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_7 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_8 top bot3 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn3 bot3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ grounds the group, r*c of 48 ohm * 1 pf
xp3 bot3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw3 bot3 vss 2.5f $ estimated wiring

* bit 2, 4 units
xc2_1 top bot2 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_2 top bot2 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_3 top bot2 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_4 top bot2 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn2 bot2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ grounds the group, r*c of 48 ohm * 1 pf
xp2 bot2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw2 bot2 vss 1.5f $ estimated wiring

* bit 1, 2 units
xc1_1 top bot1 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc1_2 top bot1 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn1 bot1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the group, r*c of 48 ohm * 1 pf
xp1 bot1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw1 bot1 vss 1f $ estimated wiring

* bit 0, 1 units
xc0_1 top bot0 sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xn0 bot0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ grounds the group, r*c of 48 ohm * 1 pf
xp0 bot0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper holds an unused plate at vdd, reverse-biased
cw0 bot0 vss 0.75f $ estimated wiring

cwt top vss 15f $ estimated wiring of the top plate

.ends cap_array
