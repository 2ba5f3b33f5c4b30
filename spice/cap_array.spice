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

* each group hangs from the leg through a transmission gate, so an unused group floats
* with its bottom plate grounded and never sees a forward-biased junction

* bit 5, 32 units
xc5_1 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_2 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_3 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_4 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_5 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_6 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_7 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_8 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_9 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_10 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_11 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_12 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_13 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_14 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_15 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_16 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_17 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_18 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_19 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_20 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_21 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_22 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_23 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_24 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_25 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_26 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_27 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_28 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_29 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_30 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_31 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc5_32 group5 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn5 bitb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp5 bitb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn5 top b5 group5 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp5 top bitb5 group5 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ holds the on-resistance at the top of the leg range
cw5 group5 vss 8.5f $ estimated wiring

* bit 4, 16 units
xc4_1 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_2 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_3 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_4 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_5 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_6 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_7 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_8 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_9 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_10 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_11 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_12 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_13 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_14 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_15 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc4_16 group4 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn4 bitb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp4 bitb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn4 top b4 group4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp4 top bitb4 group4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ holds the on-resistance at the top of the leg range
cw4 group4 vss 4.5f $ estimated wiring

* bit 3, 8 units
xc3_1 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_2 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_3 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_4 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_5 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_6 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_7 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc3_8 group3 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn3 bitb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp3 bitb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn3 top b3 group3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp3 top bitb3 group3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ holds the on-resistance at the top of the leg range
cw3 group3 vss 2.5f $ estimated wiring

* bit 2, 4 units
xc2_1 group2 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_2 group2 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_3 group2 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc2_4 group2 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn2 bitb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp2 bitb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn2 top b2 group2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp2 top bitb2 group2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the on-resistance at the top of the leg range
cw2 group2 vss 1.5f $ estimated wiring

* bit 1, 2 units
xc1_1 group1 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xc1_2 group1 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn1 bitb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp1 bitb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn1 top b1 group1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp1 top bitb1 group1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the on-resistance at the top of the leg range
cw1 group1 vss 1f $ estimated wiring

* bit 0, 1 units
xc0_1 group0 vss sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86
xbn0 bitb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local complement
xbp0 bitb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgn0 top b0 group0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 ohm at a 0.6 v leg and 110 ohm at 0.8 v for the 1 pf group
xgp0 top bitb0 group0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the on-resistance at the top of the leg range
cw0 group0 vss 0.75f $ estimated wiring

cwt top vss 15f $ estimated wiring of the top plate

.ends cap_array
