.subckt nestar_wellbias vdd vss vg1 pgate pcas fire src gate well

* RAIL, OPEN WHILE THE START-UP FIRES
* The well is left to the junctions during the kick. Pulled up then, it weakens M5
* and M7 and lets VREF overshoot into the high state.
XMinv1n fire_b fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv1p fire_b fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2n fire_on fire_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv2p fire_on fire_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrail rail fire_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SENSE OF THE UPPER DEVICE
* Two NMOS with a common source split a two-unit tail between the pair's source
* (src) and its gate line (gate). With S(Ms)/S(Mf) = 32 the gate side takes one
* unit when VSG of the upper lvt device is n*phit*ln(64), about 6 phit.
XMf rail src split vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs sense gate split vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMtail_1 split vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtail_2 split vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PULL-UP
* Copy of the gate-side current, plus one mirror unit that keeps the floor defined
XMsensed sense sense rail vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup well sense rail vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmin min pgate rail vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMminc well pcas min vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-DOWN THROUGH THE FLOOR DEVICE
* Two units pull the well down through an lvt copy of M4 whose gate is the same
* gate line. Once the pull-up falls to its one unit, the copy stops the well
* where its own VSG equals that of M4, that is at the pair's source, so the well
* never forward-biases the sources and no current leaves the core.
XMfloor down gate well well sky130_fd_pr__pfet_01v8_lvt w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdown_1 down vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdown_2 down vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends nestar_wellbias
