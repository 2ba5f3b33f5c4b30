* folded-cascode transconductor with resistor-sensing common-mode feedback

.subckt transconductor vdd vss inp inn outp outn vcmo ign

* reference diode, 100 uA
xnref ign ign vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* pmos reference, 100 uA
xnpr pref ign vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xppr pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ wide for headroom at ss_cold

* input pair, inp pulls on the outn side
xinp dinp inp sinp vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1
xinn dinn inn sinn vss sky130_fd_pr__nfet_01v8_lvt w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

* 45 ohm degeneration per side, three 135 ohm units
xrdp1 sinp tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10
xrdp2 sinp tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10
xrdp3 sinp tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10
xrdn1 sinn tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10
xrdn2 sinn tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10
xrdn3 sinn tail vss sky130_fd_pr__res_high_po w=5.73 l=1.10

* tail, fixed part and common-mode control
xtail tail ign vss vss sky130_fd_pr__nfet_01v8 w=765 l=0.5 nf=153 ad=111.6 as=111.6 pd=814.7 ps=814.7 $ 51 units, 4.6 mA
xtailc tail ctl vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 1.5 mA at tt, short for a small gate on ctl

* input cascodes, gate 0.3 V above the input common mode
xicp foldn incm dinp vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xicn foldp incm dinn vss sky130_fd_pr__nfet_01v8_lvt w=150 l=0.15 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
xrip inp incm vss sky130_fd_pr__res_high_po w=0.35 l=41.97 $ 40 kohm, light on the input
xrin inn incm vss sky130_fd_pr__res_high_po w=0.35 l=41.97
xpic incm pref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 uA

* folding sources, also driven by the input through mim units whose bottom plates are on the input
xpfp foldp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.2 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6 $ 4.7 mA, no degeneration for the lowest noise
xpfn foldn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=500 l=0.2 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6
xcpp1 gpp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpp2 gpp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpp3 gpp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpp4 gpp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpp5 gpp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpn1 gpn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpn2 gpn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpn3 gpn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpn4 gpn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcpn5 gpn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xrgpp gpp gpb vss sky130_fd_pr__res_high_po w=0.35 l=4.39 $ 5 kohm sets a 50 ns gate settling at power-up
xrgpn gpn gpb vss sky130_fd_pr__res_high_po w=0.35 l=4.39

* output cascodes
xpcp outp vpc foldp foldp sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ l=0.2 keeps the folding node near 1.35 V at ss_cold and 1.7 V
xpcn outn vpc foldn foldn sky130_fd_pr__pfet_01v8 w=120 l=0.2 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xncp outp vnc snp vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.25 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xncn outn vnc snn vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.25 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* sinks, also driven by the input through mim units whose bottom plates are on the input
xnsp snp gsp ssp vss sky130_fd_pr__nfet_01v8 w=110 l=0.25 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127 $ 1.6 mA
xnsn snn gsn ssn vss sky130_fd_pr__nfet_01v8 w=110 l=0.25 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127
xrsp1 ssp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 30 ohm, five 150 ohm units
xrsp2 ssp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsp3 ssp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsp4 ssp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsp5 ssp vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn1 ssn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn2 ssn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn3 ssn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn4 ssn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xrsn5 ssn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xcsp1 gsp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcsp2 gsp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcsp3 gsp inn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcsn1 gsn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcsn2 gsn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xcsn3 gsn inp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xrgsp gsp gsb vss sky130_fd_pr__res_high_po w=0.35 l=4.39
xrgsn gsn gsb vss sky130_fd_pr__res_high_po w=0.35 l=4.39

* folding source gate bias, replica cascoded to the folding node
* the replica carries 200 uA rather than 100 uA so that gpb can pull the ten coupling
* units down quickly after power-up
xnpb gpb ign vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xpfr foldr gpb vdd vdd sky130_fd_pr__pfet_01v8 w=21.3 l=0.2 nf=4 ad=3.088 as=4.633 pd=22.46 ps=33.69
xpcr gpb vpc foldr foldr sky130_fd_pr__pfet_01v8 w=15 l=0.2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16

* sink gate bias, replica cascoded to the sink node
xpsb gsb pref vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ 90 uA
xncr gsb vnc snr vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.25 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xnsr snr gsb ssr vss sky130_fd_pr__nfet_01v8 w=6.1 l=0.25 nf=1 ad=1.769 as=1.769 pd=12.78 ps=12.78 $ 1/18 of a sink
xrsr ssr vss vss sky130_fd_pr__res_high_po w=5.73 l=8.24 $ 540 ohm, 18 times the sink degeneration

* nmos cascode gate, sink node 0.3 V
xpnc vnc pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA
xncd vnc vnc vncr vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.25 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xrnc vncr vss vss sky130_fd_pr__res_high_po w=1 l=17.28 $ 6 kohm

* pmos cascode gate, folding node 0.55 V below vdd
* at ss_cold and 1.7 V the cascode needs more source-gate voltage than this leaves, so
* xnpc runs into its triode region, vpc falls to about 0.08 V and the folding node rises
xrpc vdd vpcr vss sky130_fd_pr__res_high_po w=1 l=32.64 $ 11 kohm at 50 uA
xpcd vpc vpc vpcr vpcr sky130_fd_pr__pfet_01v8 w=3.3 l=0.2 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
xnpc vpc ign vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* common-mode sense, 48 kohm per side
xrsp outp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=50.56 $ above 40 kohm at the low resistor corner
xrsn outn cmsense vss sky130_fd_pr__res_high_po w=0.35 l=50.56
xcfp outp cmsense sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74 $ 15 fF, lifts the sense pole
xcfn outn cmsense sky130_fd_pr__cap_mim_m3_1 w=2.74 l=2.74

* error amplifier
xcmt cmtail pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA
xcma cmd cmsense cmtail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for input range at 0.6 V and 1.7 V supply
xcmb ctl vcmo cmtail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcla cmd cmd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, so ctl balances near the nominal control current
xclb ctl cmd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* proportional and integral path: zero near 20 MHz
xrz ctl zc vss sky130_fd_pr__res_high_po w=1 l=4.06 $ 1.7 kohm sets the loop gain above the zero
xcz vss zc vss vss sky130_fd_pr__nfet_01v8 w=47 l=10 nf=4 ad=6.815 as=10.22 pd=48.16 ps=72.24 $ about 4 pF

* ctl held about 0.3 V above ground so that the integrator does not wind down fully while
* the outputs are still low at power-up
xclp vdd vnc ctl vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias decoupling
xdcpc vdd vpc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ about 2 pF each
xdcnc vss vnc vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdcpb vdd gpb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdcsb vss gsb vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xdcic vss incm vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends transconductor
