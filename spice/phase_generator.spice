* divide-by-two quadrature generator, frame counter and switch drivers

.subckt phase_inv a y vdd vss wn=0.5 wp=1 nf=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf={nf}
+ ad={int((nf+1)/2)*wn/nf*0.29} as={int((nf+2)/2)*wn/nf*0.29}
+ pd={2*int((nf+1)/2)*(wn/nf+0.29)} ps={2*int((nf+2)/2)*(wn/nf+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={nf}
+ ad={int((nf+1)/2)*wp/nf*0.29} as={int((nf+2)/2)*wp/nf*0.29}
+ pd={2*int((nf+1)/2)*(wp/nf+0.29)} ps={2*int((nf+2)/2)*(wp/nf+0.29)}
.ends phase_inv

* a switches next to the output
.subckt phase_nand2 a b y vdd vss wn=1 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nand2

.subckt phase_nor3 a b c y vdd vss wn=0.5 wp=3
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nor3

* a next to the output
.subckt phase_nor2 a b y vdd vss wn=0.5 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nor2

* y = not ((a1 or a2) and (b1 or b2) and c)
.subckt phase_oai221 a1 a2 b1 b2 c y vdd vss wn=2 wp=3
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 y a2 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 n1 b1 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 n1 b2 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 y a1 pa vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 pa a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y b1 pb vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 pb b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_oai221

* both outputs one inverter from the pass gates, so q and qb move together
.subckt phase_dlatch d db en enb q qb vdd vss wn=1 wp=2 wo=1.5
xpn d en x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpp d enb x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpnb db en xb vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xppb db enb xb vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xiq xb q vdd vss phase_inv wn={wo} wp={2*wo}
xiqb x qb vdd vss phase_inv wn={wo} wp={2*wo}
xkn q enb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp q en x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xknb qb enb xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkpb qb en xb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_dlatch

.subckt phase_generator vdd vss clkp clkn phi_ip phi_qn phi_in phi_qp dump read reset frame

* clock inputs
xckp clkp ckpb vdd vss phase_inv wn=5 wp=10 nf=2 $ three edge gates and wiring
xckn clkn cknb vdd vss phase_inv wn=5 wp=10 nf=2 $ three edge gates and wiring
cwckp ckpb vss 10f $ estimated wiring
cwckn cknb vss 10f $ estimated wiring

* divide-by-two, q1 high in slots 1 and 2, q2 in slots 2 and 3
* clocked from the pins, one inverter ahead of the edge gates, to centre the enables in their slots
xl1 q2b q2 clkn clkp q1 q1b vdd vss phase_dlatch wn=1.5 wp=3 wo=4 $ seven gate loads, settles mid-slot at ss_cold
xl2 q1 q1b clkp clkn q2 q2b vdd vss phase_dlatch wn=1.5 wp=3 wo=4 $ seven gate loads, settles mid-slot at ss_cold
cwq1 q1 vss 5f $ estimated wiring
cwq1b q1b vss 5f $ estimated wiring
cwq2 q2 vss 5f $ estimated wiring
cwq2b q2b vss 5f $ estimated wiring

* frame counter, a two-stage johnson ring clocked by a late copy of q1
xfc q1b fck vdd vss phase_inv wn=2.5 wp=5 $ four latch clocks
xfcb q1 fckb vdd vss phase_inv wn=2.5 wp=5 $ four latch clocks
xm1 s2b s2 fckb fck m1 m1b vdd vss phase_dlatch wn=1 wp=2 wo=2 $ settles before the lo unmasks it at ss_cold
xs1 m1 m1b fck fckb s1 s1b vdd vss phase_dlatch wn=1 wp=2 wo=2 $ settles before the lo unmasks it at ss_cold
xm2 s1 s1b fckb fck m2 m2b vdd vss phase_dlatch wn=1 wp=2 wo=2 $ settles before the lo unmasks it at ss_cold
xs2 m2 m2b fck fckb s2 s2b vdd vss phase_dlatch wn=1 wp=2 wo=2 $ settles before the lo unmasks it at ss_cold

* window enables, active low
* each frame bit moves a latch delay after the lo edge that masks it
xgip q1b s1 gipb vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input
xgin q1 m2 ginb vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input
xgqn q2b m2 gqnb vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input
xgqp q2 s2 gqpb vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input

* dump enables, and hold, which keeps dump high across the slot edges from 8 to 15
xge1 q1b s1b e1b vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input
xge2 q2 s2b e2b vdd vss phase_nand2 wn=2 wp=4 $ one edge gate input
xgh q2b s2b q1 s1b m2b holdb vdd vss phase_oai221 wn=7 wp=18 $ triple stack, one wide inverter load
xgi holdb hold vdd vss phase_inv wn=7 wp=16 $ wide bottom device of the dump merge

* edge gates, one per clocked term
xtip ckpb gipb tip vdd vss phase_nor2 wn=2 wp=8 $ fan-out of two
xtin ckpb ginb tin vdd vss phase_nor2 wn=2 wp=8 $ fan-out of two
xtqn cknb gqnb tqn vdd vss phase_nor2 wn=2 wp=8 $ fan-out of two
xtqp cknb gqpb tqp vdd vss phase_nor2 wn=2 wp=8 $ fan-out of two
xte1 ckpb e1b te1 vdd vss phase_nor2 wn=4 wp=8 $ same as te2, so both clocks carry equal loads
xte2 cknb e2b te2 vdd vss phase_nor2 wn=4 wp=8 $ strong pull-down, the falling edge of te2 ends dump

* merge, the phases use the dump merge with two inputs tied low so that every edge sees the same stack
* the strong pull-up advances every falling edge against the rising one, which sets the gap between windows
xuip tip vss vss uip vdd vss phase_nor3 wn=2.4 wp=17.75 $ drives the switch driver
xuin tin vss vss uin vdd vss phase_nor3 wn=2.4 wp=17.75 $ drives the switch driver
xuqn tqn vss vss uqn vdd vss phase_nor3 wn=2.4 wp=17.75 $ drives the switch driver
xuqp tqp vss vss uqp vdd vss phase_nor3 wn=2.4 wp=17.75 $ drives the switch driver
xud te1 te2 hold udump vdd vss phase_nor3 wn=1.8 wp=15 $ te1 on top, so the rising edge sees no stack node

* switch drivers
xdip uip phi_ip vdd vss phase_inv wn=12 wp=28 nf=4 $ two 12 um switch gates and wiring, 40 ps edges at ss_cold
xdin uin phi_in vdd vss phase_inv wn=12 wp=28 nf=4 $ two 12 um switch gates and wiring, 40 ps edges at ss_cold
xdqn uqn phi_qn vdd vss phase_inv wn=12 wp=28 nf=4 $ two 12 um switch gates and wiring, 40 ps edges at ss_cold
xdqp uqp phi_qp vdd vss phase_inv wn=12 wp=28 nf=4 $ two 12 um switch gates and wiring, 40 ps edges at ss_cold
xdd udump dump vdd vss phase_inv wn=9 wp=21 nf=4 $ one 16 um switch gate and wiring

* adc clock, rising where dump falls at the end of slot 15
xfa udump framea vdd vss phase_inv wn=0.5 wp=1 $ light tap on the dump merge
xfb framea frame vdd vss phase_inv wn=2 wp=4 $ adc clock pin and its wiring

* read in slots 10 and 11, reset in 13 and 14
xrd q2b s2 s1 xread vdd vss phase_nor3 wn=0.42 wp=1.5 $ light load on q2b, timing is loose
xrs fckb m1b m2 xreset vdd vss phase_nor3 wn=0.42 wp=1.5 $ timing is loose
xprd xread yread vdd vss phase_inv wn=2 wp=4 $ fan-out of four
xprs xreset yreset vdd vss phase_inv wn=2 wp=4 $ fan-out of four
xdrd yread read vdd vss phase_inv wn=8 wp=16 nf=4 $ four 32 um gates and the local inverter
xdrs yreset reset vdd vss phase_inv wn=8 wp=16 nf=4 $ four 32 um gates and the local inverter

.ends phase_generator
