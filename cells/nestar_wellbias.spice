.subckt nestar_wellbias vdd vss vg1 pgate pcas src gate well

* SENSE OF THE UPPER DEVICE
* Two NMOS with a common source split a two-unit tail between the pair's source
* (src) and its gate line (gate). With S(Ms)/S(Mf) = 32 the gate side takes one
* unit when VSG of the upper lvt device is n*phit*ln(64), about 6 phit.
XMf vdd src split vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs sense gate split vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMtail_1 split vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtail_2 split vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PULL-UP
* Copy of the gate-side current, plus one mirror unit that keeps the floor defined.
* The pull-up runs while the start-up fires, so that the wells climb with the chain
* and need not be lifted after release, when every volt of well moves the gate
* lines through the lvt gate capacitance. The copy is short to keep the sense node
* fast from the ramp on.
XMsensed sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMup well sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmin min pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMminc well pcas min vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-DOWN THROUGH THE FLOOR DEVICE
* Two units pull the well down through an lvt device whose gate is the same gate
* line. Once the pull-up falls to its one unit, the floor device stops the well a
* little above the pair's source, so the well never forward-biases the sources and
* no current leaves the core. It is a quarter of M4, because its gate-to-well
* capacitance couples every move of the well into the gate line.
XMfloor down gate well well sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdown_1 down vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdown_2 down vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends nestar_wellbias
