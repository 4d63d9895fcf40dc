.subckt nestar_startup vdd vss ve vg1 pgate pcas fire x vref g4 g6 w1 w2

* DEAD-CORE REFERENCE
* NMOS leakage at zero gate drive, mirrored onto fire. It follows the NMOS corner
* and temperature of the sense device, at 1e-4 to 2e-3 of the unit current, so it
* outweighs the sense leakage of a dead core and never fires a live one.
XMleak leak vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMleakin leak leak vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMleakout fire leak vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* At 0 C the leakage is tens of fA, so the capacitor lifts fire with a supply edge.
XCfire vdd fire sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SENSE
XMsense fire vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Ends the kick once the chain is thrown high. Past a live core, at 1.95 V the kick
* runs on for tens of us and throws the chain to over 1 V. The ve device keeps a chain
* held up through vref from stopping the kick of a dead core.
XMsensex fire x sensex vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsensexe sensex ve vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICK
* The pgate pull-down returns its current into ve, so ve rises with the mirror
* and the PTAT chain comes up from below.
XMkick pgate fire ve vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkickc pcas fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIRROR LAG DETECTOR
* 1.5 mirror units against one sink unit. lag falls only while the sink current
* runs 1.5 times ahead of the mirror, as after a supply dip that leaves pgate high.
* Short copies keep the load on pgate to 3 % of the mirror's gate area.
XMlagcopy_1 lag pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlagcopy_2 laghalf pgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlagcopy_3 lag pgate laghalf vdd sky130_fd_pr__pfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlagsense lag vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMlagp boost lag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlagn boost vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MIRROR BOOST
* Limited to a multiple of the sink current, so it cannot outrun the core
XMboost pgate boost boostlim vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMboostlim boostlim vg1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* X REPLICA
* Four M3 units in the vg1 p-well, biased from a vg1 sink. xrep sits within 11 mV
* of the live x at every process over 0 to 70 C (x - xrep from -5 to +10.5 mV).
XMrep ve ve xrep vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* W = 0.5 um, because a 0.42/20 um device stops ngspice at the first time point
* at slow_cold (timestep too small, reported at the PNP).
XMrepbias xrep vg1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CHAIN LOW DETECTOR
* x side four times as wide, so low switches about 50 mV below xrep. At 25 mV the
* lift kept charging the chain after release at the cold corners, and VREF was
* 1.6 % high 1 ms after the ramp.
XMlowx lowdiode x lowtail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMlowr low xrep lowtail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlowtail lowtail vg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMlowload_1 lowdiode lowdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlowload_2 low lowdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The clamp takes what low sinks beyond the mirror, so low stays within a VSG of vdd
* and the lift stops as soon as x comes back, at any supply. liftp is 38 clamps.
XMlowclamp low low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMliftp lift low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMliftn lift vg1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CHAIN LIFT
* A switched mirror sources a few sink units into x, which charges the PTAT chain
* from vdd rather than from ve through M3
XMliftin liftgate liftgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMliftout x liftgate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMliftsw liftgate lift liftlim vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMliftlim liftlim vg1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CHAIN HIGH DETECTOR
* xrep side four times as wide, so high switches about 50 mV above xrep. At 25 mV
* the overshoot of x after a cold start fired it, and the chain was still
* recovering from the pull 3 ms after the ramp.
XMhighr highdiode xrep hightail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMhighx high x hightail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One unit of tail, so that the pull follows x within tens of us at 0 C
XMhightail hightail vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMhighload_1 highdiode highdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhighload_2 high highdiode vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Current-mode output. Swung from rail to rail on a fraction of a unit, high and pull
* held the pull on for 0.4 ms after x had come back at 0 C and 1.95 V. The clamp
* takes what high sinks beyond the mirror, pullp is 76 clamps into the pull diode,
* and the pull devices copy that diode.
XMhighclamp high high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullp pull high vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpulln pull pull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About four units hold pull at vss until pullp exceeds them, so that no pull device
* leaks into the live chain
XMpullhold pull vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CHAIN PULL-DOWN
* A high chain is held up by g4, g6 and the wells, which a charge on vref lifts
* with it: the gate lines keep M5 and M7 off, and the wells raise their thresholds
* while the well servo cannot pull them down past a high gate line. These carry
* the strong pulls. vref gets only a few units, since a strong pull emptied vref
* while g6 was still high, and VREF came back up behind it. Every path is limited
* by a vg1 sink, so a collapsed core is never held down.
XMpullref vref pull pullreflim vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullreflim pullreflim vg1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpullg6 g6 pull pullg6lim vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullg6lim pullg6lim vg1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpullg4 g4 pull pullg4lim vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullg4lim pullg4lim vg1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpullw1 w1 pull pullw1lim vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullw1lim pullw1lim vg1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpullw2 w2 pull pullw2lim vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpullw2lim pullw2lim vg1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends nestar_startup
