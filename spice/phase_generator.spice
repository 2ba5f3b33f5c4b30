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

* a switches next to the output
.subckt phase_nand3 a b c y vdd vss wn=1.5 wp=1
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nand3

* c at the supply end of the stack, with its own widths
.subckt phase_nor3 a b c y vdd vss wn=0.5 wp=3 wnc={wn} wpc={wp}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wnc} l=0.15 ad={0.29*wnc} as={0.29*wnc} pd={2*wnc+0.58} ps={2*wnc+0.58}
xpa y a mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*wpc+0.58} ps={2*wpc+0.58}
.ends phase_nor3

* a next to the output
.subckt phase_nor2 a b y vdd vss wn=0.5 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nor2

* y = not ((a1 or a2) and (b1 or b2) and c), one pull-up width for each branch
.subckt phase_oai221 a1 a2 b1 b2 c y vdd vss wn=2 wpa=3 wpb=3 wpc=3
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 y a2 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 n1 b1 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 n1 b2 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 y a1 pa vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
xpa2 pa a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={0.29*wpa} as={0.29*wpa} pd={2*wpa+0.58} ps={2*wpa+0.58}
xpb1 y b1 pb vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58}
xpb2 pb b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={0.29*wpb} as={0.29*wpb} pd={2*wpb+0.58} ps={2*wpb+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*wpc+0.58} ps={2*wpc+0.58}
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
xckp clkp ckpb vdd vss phase_inv wn=5.5 wp=20 nf=2 $ strong pull-up, so the gap does not grow at ss and 85 C
xckn clkn cknb vdd vss phase_inv wn=5.5 wp=20 nf=2 $ strong pull-up, so the gap does not grow at ss and 85 C
cwckp ckpb vss 10f $ estimated wiring
cwckn cknb vss 10f $ estimated wiring

* divide-by-two, q1 high in slots 1 and 2, q2 in slots 2 and 3
* clocked from the pins, one inverter ahead of the edge gates
xl1 q2b q2 clkn clkp q1 q1b vdd vss phase_dlatch wn=1.5 wp=3 wo=4
xl2 q1 q1b clkp clkn q2 q2b vdd vss phase_dlatch wn=1.5 wp=3 wo=4
cwq1 q1 vss 5f $ estimated wiring
cwq1b q1b vss 5f $ estimated wiring
cwq2 q2 vss 5f $ estimated wiring
cwq2b q2b vss 5f $ estimated wiring

* frame counter, a two-stage johnson ring clocked by a late copy of q1
xfc q1b fck vdd vss phase_inv wn=2.5 wp=5 $ four latch clocks
xfcb q1 fckb vdd vss phase_inv wn=2.5 wp=5 $ four latch clocks
xm1 s2b s2 fckb fck m1 m1b vdd vss phase_dlatch wn=1 wp=2 wo=2
xs1 m1 m1b fck fckb s1 s1b vdd vss phase_dlatch wn=1 wp=2 wo=2
xm2 s1 s1b fckb fck m2 m2b vdd vss phase_dlatch wn=1 wp=2 wo=2
xs2 m2 m2b fck fckb s2 s2b vdd vss phase_dlatch wn=1 wp=2 wo=2

* window enables, active low
* kept weak so that they settle mid-slot at ff and -40 C
* q2 carries less load than q1, so its gates are weaker still
xgip q1b s1 gipb vdd vss phase_nand2 wn=1 wp=2
xgin q1 m2 ginb vdd vss phase_nand2 wn=1 wp=2
xgqn q2b m2 gqnb vdd vss phase_nand2 wn=0.7 wp=1.4
xgqp q2 s2 gqpb vdd vss phase_nand2 wn=0.7 wp=1.4

* dump enables, te1 in slot 8 only and te2 in slot 15 only
xge1 q1b s1b s2 e1b vdd vss phase_nand3 wn=1.5 wp=2
xge2 q2 s2b s1 e2b vdd vss phase_nand3 wn=1.5 wp=2

* edge gates
xtip ckpb gipb tip vdd vss phase_nor2 wn=1.15 wp=6
xtin ckpb ginb tin vdd vss phase_nor2 wn=1.15 wp=6
xtqn cknb gqnb tqn vdd vss phase_nor2 wn=1.15 wp=6
xtqp cknb gqpb tqp vdd vss phase_nor2 wn=1.15 wp=6
xte1 ckpb e1b te1 vdd vss phase_nor2 wn=2.75 wp=6.8 $ same as te2, so both clocks carry equal loads
xte2 cknb e2b te2 vdd vss phase_nor2 wn=2.75 wp=6.8 $ strong pull-down, the falling edge of te2 ends dump

* hold, high from the middle of slot 8 to the middle of slot 15
* only the q1 branch of the pull-up switches while it matters, so the other two are small
xhe q2b s2b q1 s1b m2b holdb vdd vss phase_oai221 wn=3.4 wpa=2 wpb=12 wpc=2 $ narrow pull-down delays the rise to mid-slot at ff
xhd holdb hold vdd vss phase_inv wn=5 wp=8

* merge, the phases use the dump merge with two inputs tied low so that every edge sees the same stack
* the strong pull-up advances every falling edge against the rising one, which sets the gap between windows
xuip tip vss vss uip vdd vss phase_nor3 wn=3 wp=17.3
xuin tin vss vss uin vdd vss phase_nor3 wn=3 wp=17.3
xuqn tqn vss vss uqn vdd vss phase_nor3 wn=3 wp=17.3
xuqp tqp vss vss uqp vdd vss phase_nor3 wn=3 wp=17.3
xud te1 te2 hold udump vdd vss phase_nor3 wn=2.9 wp=19 wnc=1 wpc=11.6 $ small hold input, so that hold settles early at ss

* switch drivers
xdip uip phi_ip vdd vss phase_inv wn=12.5 wp=24 nf=4 $ two 12 um switch gates and wiring
xdin uin phi_in vdd vss phase_inv wn=12.5 wp=24 nf=4 $ two 12 um switch gates and wiring
xdqn uqn phi_qn vdd vss phase_inv wn=12.5 wp=24 nf=4 $ two 12 um switch gates and wiring
xdqp uqp phi_qp vdd vss phase_inv wn=12.5 wp=24 nf=4 $ two 12 um switch gates and wiring
xdd udump dump vdd vss phase_inv wn=8.75 wp=18.5 nf=4 $ one 16 um switch gate and wiring

* adc clock, rising where dump falls at the end of slot 15
xfra udump framea vdd vss phase_inv wn=1 wp=2.5 $ light tap on the dump merge
xfrb framea frameb vdd vss phase_inv wn=1 wp=2.5
xfrc frameb framec vdd vss phase_inv wn=2.5 wp=6
xfrd framec frame vdd vss phase_inv wn=5 wp=12.5 $ 30 fF of adc pin and wiring

* read, a flip-flop on clkp rising, with d high from the middle of slot 8 to the middle of slot 10
* d moves only while the master is opaque
xrdd q2b m1b m2b readdb vdd vss phase_nand3 wn=2 wp=2
xrdi readdb readd vdd vss phase_inv wn=1 wp=2
xrdm readd readdb clkn clkp readm readmb vdd vss phase_dlatch wn=1 wp=2 wo=1
xrds readm readmb clkp clkn readq readqb vdd vss phase_dlatch wn=1 wp=2 wo=2
xprd readq yread vdd vss phase_inv wn=3 wp=6
xdrd yread read vdd vss phase_inv wn=16 wp=32 nf=8 $ four 32 um gates and the local inverter

* reset, a flip-flop on clkn rising, with d high from the middle of slot 11 to the middle of slot 13
xrsd q1b s1b s2b resetdb vdd vss phase_nand3 wn=2 wp=2
xrsi resetdb resetd vdd vss phase_inv wn=1 wp=2
xrsm resetd resetdb clkp clkn resetm resetmb vdd vss phase_dlatch wn=1 wp=2 wo=1
xrss resetm resetmb clkn clkp resetq resetqb vdd vss phase_dlatch wn=1 wp=2 wo=2
xprs resetq yreset vdd vss phase_inv wn=5 wp=10
xdrs yreset reset vdd vss phase_inv wn=24 wp=48 nf=8 $ eight 32 um lvt gates

.ends phase_generator
