* charge-sampling switch bank: integration, dump, read and reset

.subckt switch_bank vdd vss outp outn csip csin csqp csqn ifip ifin ifqp ifqn vcmo
+ phi_ip phi_qn phi_in phi_qp dump read reset

* integration switches, lvt for gate drive at the top of the leg range
* w=12: 107 ohm at a 0.6 v leg, 170 ohm at 0.8 v, and 4 fingers keep the output drains near 3 ff each
xip_p outp phi_ip csip vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xip_n outn phi_ip csin vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xin_p outp phi_in csin vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xin_n outn phi_in csip vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xqp_p outp phi_qp csqp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xqp_n outn phi_qp csqn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xqn_p outp phi_qn csqn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xqn_n outn phi_qn csqp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* dump switch, carries the full differential current for 2 ns of each frame
* four single fingers on the axis of the layout, so that outp and outn see the same junctions
xdump_a outp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump_b outp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump_c outp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdump_d outp dump outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local complement for the read gates
xrdn readb read vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives four 32 um pmos gates
xrdp readb read vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* read gates, leg to if pin; 50 ohm at 0.6 v and 110 ohm at 0.8 v settle the 0.65 pf of leg and pin
* in series within the two slots, where the nmos carries most of the current
xrd_ip_n csip read ifip vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_ip_p csip readb ifip vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_in_n csin read ifin vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_in_p csin readb ifin vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_qp_n csqp read ifqp vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_qp_p csqp readb ifqp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_qn_n csqn read ifqn vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrd_qn_p csqn readb ifqn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* reset switches, leg to vcmo
* an lvt nmos alone has the gate drive, since the leg stays within 0.25 v of vcmo;
* w=64 (about 20 ohm near vcmo) clears a 4 pf leg in the two slots, because a residue
* lifts the gain of the large codes; drawn as two devices of eight fingers
xrs_ip_a csip reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_ip_b csip reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_in_a csin reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_in_b csin reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_qp_a csqp reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_qp_b csqp reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_qn_a csqn reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xrs_qn_b csqn reset vcmo vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

.ends switch_bank
