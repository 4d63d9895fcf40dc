.subckt nestar_startup vdd vss ve vg1 pgate pcas fire

* REFERENCE
* lvt device at zero gate drive. Its leakage (about 2 pA at tt, 19 pA at fs_cold)
* stays under a fifth of the unit current at fs_cold. The capacitor lifts fire
* with the supply ramp, which the leakage alone would take milliseconds to do.
XMref fire vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCfire vdd fire sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* SENSE
* One sink unit, a copy of the core current, pulls fire down once vg1 is up
XMsense fire vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* KICK
* The pgate pull-down returns its current into ve rather than vss. It charges ve
* while it turns the mirror on, so vg1 rises under M2 and the PTAT chain comes up
* from below. A kick into vss leaves the mirror ahead of vg1 and overcharges vref.
XMkick pgate fire ve vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkickc pcas fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends nestar_startup
