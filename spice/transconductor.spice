* folded-cascode transconductor with resistor-sensing common-mode feedback

.subckt transconductor vdd vss inp inn outp outn vcmo ign

* bias reference, ign lands on a diode
xnref ign ign vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 100 uA unit, l=0.5 for mirror accuracy

* pmos reference, degenerated and cascoded like the folding sources
xnpb pbias ign vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 1:1, 100 uA
xppb pbref pbias pref vdd sky130_fd_pr__pfet_01v8 w=8.89 l=0.25 nf=1 ad=2.5781 as=2.5781 pd=18.36 ps=18.36 $ 1/45 of a folding source
xppr pbias vpc pbref pbref sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/10 of a cascode, same vsd as the folding sources
xrpb vdd pref vss sky130_fd_pr__res_high_po w=1 l=4.98 $ 2 kohm, 0.2 V like the folding sources

* input pair, inp pulls on the outn side
xinp dinp inp tail vss sky130_fd_pr__nfet_01v8 w=340 l=0.18 nf=40 ad=49.3 as=51.765 pd=351.6 ps=369.18 $ gm 48 mS at 3.5 mA, l=0.18 for lower gds
xinn dinn inn tail vss sky130_fd_pr__nfet_01v8 w=340 l=0.18 nf=40 ad=49.3 as=51.765 pd=351.6 ps=369.18 $ gm 48 mS at 3.5 mA, l=0.18 for lower gds
xtail tail ign vss vss sky130_fd_pr__nfet_01v8 w=1050 l=0.5 nf=70 ad=152.25 as=156.6 pd=1070.3 ps=1100.88 $ 7 mA, 70 units

* input cascodes keep the pair's drain conductance off the folding nodes
xicp foldn incm dinp vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ vgs 0.85 V at 3.5 mA
xicn foldp incm dinn vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 $ vgs 0.85 V at 3.5 mA

* cascode gate 0.4 V above the input common mode
xrip inp incm vss sky130_fd_pr__res_high_po w=0.35 l=41.97 $ 40 kohm, light on the input
xrin inn incm vss sky130_fd_pr__res_high_po w=0.35 l=41.97 $ 40 kohm, light on the input
xrli vdd lsi vss sky130_fd_pr__res_high_po w=1 l=29.4 $ 10 kohm, fifth of a unit
xpli incm pbias lsi vdd sky130_fd_pr__pfet_01v8 w=1.78 l=0.25 nf=1 ad=0.5162 as=0.5162 pd=4.14 ps=4.14 $ 20 uA

* degenerated folding sources
xrfp vdd srcp vss sky130_fd_pr__res_high_po w=20 l=1.43 $ 44 ohm, noise below the pair's
xrfn vdd srcn vss sky130_fd_pr__res_high_po w=20 l=1.43 $ 44 ohm, noise below the pair's
xpfp foldp pbias srcp vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 4.5 mA, 45 units, l=0.25 for output resistance
xpfn foldn pbias srcn vdd sky130_fd_pr__pfet_01v8 w=400 l=0.25 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ 4.5 mA, 45 units, l=0.25 for output resistance

* output cascodes and sinks
xpcp outp vpc foldp foldp sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1 mA, well on source for headroom
xpcn outn vpc foldn foldn sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1 mA, well on source for headroom
xncp outp vnc snp vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ small drain on the output
xncn outn vnc snn vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 $ small drain on the output
xnsp snp ign vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 1 mA, 10 units
xnsn snn ign vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 1 mA, 10 units

* pmos cascode gate, 0.65 V below vdd and one cascode vsg
xrpc vdd vpcr vss sky130_fd_pr__res_high_po w=1 l=38.79 $ 13 kohm at 50 uA
xppc vpc vpc vpcr vpcr sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/20 of a cascode
xnpc vpc ign vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 50 uA

* nmos cascode gate, one cascode vgs above 0.25 V
xrnb vdd vncs vss sky130_fd_pr__res_high_po w=1 l=11.13 $ 4 kohm, half unit
xpnc vnc pbias vncs vdd sky130_fd_pr__pfet_01v8 w=4.44 l=0.25 nf=1 ad=1.2876 as=1.2876 pd=9.46 ps=9.46 $ 50 uA
xnnc vnc vnc vncr vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1/20 of a cascode
xrnc vncr vss vss sky130_fd_pr__res_high_po w=0.5 l=6.62 $ 5 kohm, sink headroom 0.25 V

* common-mode sense, 48 kohm per side
xrsp outp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=50.56 $ 48 kohm, above 40 kohm at low res
xrsn outn cmsense vss sky130_fd_pr__res_high_po w=0.35 l=50.56 $ 48 kohm, above 40 kohm at low res
xcfp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, cancels the sense pole
xcfn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF, cancels the sense pole

* reference side, vcmo through the same resistors
xrrp vcmo cmref vss sky130_fd_pr__res_high_po w=0.35 l=50.56 $ matches the sense pair
xrrn vcmo cmref vss sky130_fd_pr__res_high_po w=0.35 l=50.56 $ matches the sense pair

* 25 uA into both midpoints lifts them 0.6 V, into the nmos input range
xrls vdd lss vss sky130_fd_pr__res_high_po w=1 l=23.3 $ 8 kohm, quarter unit
xpls cmsense pbias lss vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.25 nf=1 ad=0.6438 as=0.6438 pd=5.02 ps=5.02 $ 25 uA
xrlr vdd lsr vss sky130_fd_pr__res_high_po w=1 l=23.3 $ 8 kohm, quarter unit
xplr cmref pbias lsr vdd sky130_fd_pr__pfet_01v8 w=2.22 l=0.25 nf=1 ad=0.6438 as=0.6438 pd=5.02 ps=5.02 $ 25 uA
xnlr vcmo ign vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.5 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ returns the 25 uA, vcmo pin carries none

* error amplifier
xcma cmda cmsense cmtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate on the sense node
xcmb cmctl cmref cmtail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small gate on the sense node
xcmt cmtail ign vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 200 uA
xcla cmda cmda vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 uA diode
xclb cmctl cmctl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 100 uA diode

* correction current into the folding nodes
xcip foldp cmctl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x, 0.2 mA nominal
xcin foldn cmctl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x, 0.2 mA nominal

* bias decoupling, keeps the shared cascode gates still under common-mode swing
xdcn vss vnc vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF gate
xdcp vdd vpc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF gate
xdcb vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 2 pF gate

* estimated wiring
cwop outp vss 20f
cwon outn vss 20f
cwfp foldp vss 15f
cwfn foldn vss 15f

.ends transconductor
