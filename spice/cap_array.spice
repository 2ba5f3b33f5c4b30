* one sampling-capacitor leg, written by tools/gen_cap_array.py (do not edit by hand)

.subckt cap_array top vdd vss b5 b4 b3 b2 b1 b0

* unit: 2 ff/um2 * (4.43 + 0.15)^2 = 42.0 ff, so code 32 gives 37 units = 1.55 pf
* a small fixed part of 5 units, because the sampler compresses the gain of the large codes and the range below code 32 sets the array
xcf1 top vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xcf2 top vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xcf3 top vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xcf4 top vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xcf5 top vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43

* each group hangs from the leg through a transmission gate, so an unused group floats
* with its bottom plate grounded and never sees a forward-biased junction

* bit 5, 32 units
xc5_1 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_2 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_3 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_4 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_5 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_6 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_7 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_8 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_9 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_10 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_11 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_12 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_13 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_14 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_15 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_16 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_17 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_18 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_19 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_20 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_21 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_22 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_23 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_24 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_25 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_26 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_27 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_28 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_29 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_30 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_31 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc5_32 group5 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn5 bitb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp5 bitb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn5 top b5 group5 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xgp5 top bitb5 group5 vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ holds the on-resistance at the top of the leg range
cw5 group5 vss 8.5f $ estimated wiring

* bit 4, 16 units
xc4_1 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_2 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_3 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_4 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_5 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_6 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_7 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_8 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_9 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_10 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_11 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_12 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_13 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_14 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_15 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc4_16 group4 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn4 bitb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp4 bitb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn4 top b4 group4 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xgp4 top bitb4 group4 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ holds the on-resistance at the top of the leg range
cw4 group4 vss 4.5f $ estimated wiring

* bit 3, 8 units
xc3_1 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_2 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_3 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_4 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_5 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_6 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_7 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc3_8 group3 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn3 bitb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp3 bitb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3 top b3 group3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgp3 top bitb3 group3 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ holds the on-resistance at the top of the leg range
cw3 group3 vss 2.5f $ estimated wiring

* bit 2, 4 units
xc2_1 group2 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc2_2 group2 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc2_3 group2 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc2_4 group2 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn2 bitb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp2 bitb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn2 top b2 group2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xgp2 top bitb2 group2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ holds the on-resistance at the top of the leg range
cw2 group2 vss 1.5f $ estimated wiring

* bit 1, 2 units
xc1_1 group1 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xc1_2 group1 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn1 bitb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp1 bitb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn1 top b1 group1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgp1 top bitb1 group1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the on-resistance at the top of the leg range
cw1 group1 vss 1f $ estimated wiring

* bit 0, 1 units
xc0_1 group0 vss sky130_fd_pr__cap_mim_m3_1 w=4.43 l=4.43
xbn0 bitb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp0 bitb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn0 top b0 group0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgp0 top bitb0 group0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ holds the on-resistance at the top of the leg range
cw0 group0 vss 0.75f $ estimated wiring

cwt top vss 15f $ estimated wiring of the top plate

.ends cap_array
