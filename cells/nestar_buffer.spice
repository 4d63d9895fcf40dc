.subckt nestar_buffer vdd vss inp inn out ibias en

* ENABLE INVERTER
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FIRST-STAGE BIAS
* While disabled, pbias is parked at vss and the bias rail is opened. On enable the
* diode then pulls pbias up with its full overdrive, because a 0.2 nA sink (fs_cold)
* would take about 300 us to pull it down from vdd.
XMswitch ibias en pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrail rail en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpark pbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* short L keeps the pbias line near 100 fF
XMbias pbias pbias rail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail 20 I
XMtail tail pbias rail vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* INPUT PAIR
* W/L = 1/4 keeps the pair saturated at 0.2 V in (fast_hot) and still leaves the tail
* 0.18 V at 0.69 V in (slow_cold). Each well is tied to the tail.
XMinp diode_p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinn diode_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR LOADS
* W/L = 8 keeps the diode voltage below the pair sources at the low end of the range
XMdiodep diode_p diode_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdioden diode_n diode_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PULL-DOWN ONTO STAGE1, GAIN 2
* The cascodes hold sink and copy at the same voltage, so the DIBL error of both
* mirrors is equal and cancels at stage1. Repeated instances, not nf, because nf=2
* shifts the ratio by 2 % at sf.
XMsinka sink diode_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsinkb sink diode_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsinkca stage1 casc sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsinkcb stage1 casc sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUSH ONTO STAGE1, GAIN 2
XMcopy copy diode_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcopyc mirror casc copy vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 4 for low DIBL, since the push devices see 0.4 V more than the diode
XMmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpusha stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpushb stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_stage1 stage1 vss 5f

* OUTPUT STAGE
* W = 10 sinks 60 uA at fast_hot and keeps the off leakage under 25 pA at 70 C
XMout out stage1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 times the pull reference, 18 uA at slow_cold against 6.9 uA of load
XMpull out pull vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* COMPENSATION
* Triode nulling device, 14 kohm at tt. At 1.4 V it sits near threshold (1 to 3 Mohm),
* which moves the zero into the left half-plane well above the crossover.
XMnull stage1 en miller vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF
XCc miller out sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* OUTPUT-STAGE BIAS
* The reference is switched by en at its gate. A long device at full gate drive gives
* 4.8 to 15 uA over the corners and supply.
XMpullref pull en vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulldiode pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
* replica of the output device at 1/20 density, so casc tracks stage1
XMreplicap casc pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica casc casc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
XMholdstage1 stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdmirror mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdpull pull en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nestar_buffer
