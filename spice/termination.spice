* shunt input termination, 50 ohm from each rf pin to vcmi

.subckt termination rfp rfn vcmi vss

* six 300 ohm units per side, since one unit's heads alone come near 60 ohm
* unit: 58.8 ohm heads + 325 ohm/sq * (4.0 + 0.247) / 5.73 body = 299.7 ohm
xrp1 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp2 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp3 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp4 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp5 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrp6 rfp vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0

xrn1 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn2 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn3 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn4 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn5 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0
xrn6 rfn vcmi vss sky130_fd_pr__res_high_po w=5.73 l=4.0

* estimated wiring of the unit fan-out, per side
cwp rfp vss 15f
cwn rfn vss 15f

.ends termination
