.subckt nestar_buffer vdd vss inp inn out en tap

* ENABLE, DELAYED FALL
* The slow pull-down on hold discharges a MOS gate, so the buffer stays on after en falls
* until the mux has put bufin back on VREF. A rising en passes at once. Gates use
* L = 0.5 um to keep normal-mode leakage low.
XMenin_n en_in_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenin_p en_in_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhold_n hold en_in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold_p hold en_in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhold_cap vss hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMinvp en_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinvn en_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMend_p en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMend_n en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOCAL REFERENCE
* A long device at full gate drive gives 4.5 to 15 uA over the corners and supply.
* Every stage of the buffer is biased from it, so its speed spreads 2.5 times over
* the corners, against 26 times for a copy of the core current.
XMpullref pull en_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpulldiode pull pull vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
* replica of the output device at 1/20 density, so casc tracks stage1
XMreplicap casc pull vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreplica casc casc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FIRST-STAGE BIAS
* 24 um of narrow channel under casc sinks 38 to 94 nA. The wide diode and tails
* stay in weak inversion, so the tails need under 0.1 V at 0.70 V in, 1.4 V.
XMsink_1 pbias casc sink_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink_2 sink_1 casc sink_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsink_3 sink_2 casc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INPUT PAIR
* 363 um2 a device for offset (0.74 mV of the 1.1 mV sigma at tt). Each well is tied
* to the tail, so a settled pair draws no charge from its input as the input moves.
XMinp diode_p gate tail tail sky130_fd_pr__pfet_01v8_lvt w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
XMinn diode_n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=33 l=11 ad=9.57 as=9.57 pd=66.58 ps=66.58
* estimate: about 1000 um2 of n-well at 0.12 fF/um2
Cwell_tail tail vss 120f

* PAIR LOADS
* W/L = 8 keeps the diode voltage below the pair sources at the low end of the range.
* 145 um2 a device, since each load passes its threshold error to the input 1.3 times.
XMdiodep diode_p diode_p vss vss sky130_fd_pr__nfet_01v8 w=34 l=4.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMdioden diode_n diode_n vss vss sky130_fd_pr__nfet_01v8 w=34 l=4.25 ad=9.86 as=9.86 pd=68.58 ps=68.58

* PULL-DOWN ONTO STAGE1, GAIN 2
* The cascodes hold sink and copy at the same voltage, so the DIBL error of both
* mirrors is equal and cancels at stage1.
XMsinka sink diode_n vss vss sky130_fd_pr__nfet_01v8 w=34 l=4.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMsinkb sink diode_n vss vss sky130_fd_pr__nfet_01v8 w=34 l=4.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMsinkca stage1 casc sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsinkcb stage1 casc sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PUSH ONTO STAGE1, GAIN 2
XMcopy copy diode_p vss vss sky130_fd_pr__nfet_01v8 w=34 l=4.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
XMcopyc mirror casc copy vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Two 3/20 devices in series per leg run the mirror in moderate inversion, which cuts
* its share of the offset, and still leave the mirror node 0.17 V at 1.4 V, sf cold.
XMmirror_1 mirror_mid mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmirror_2 mirror mirror mirror_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpusha_1 pusha_mid mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpusha_2 stage1 mirror pusha_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpushb_1 pushb_mid mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpushb_2 stage1 mirror pushb_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwire_stage1 stage1 vss 5f

* OUTPUT STAGE
* W = 10 sinks 60 uA at fast_hot and keeps the off leakage under 25 pA at 70 C
XMout out stage1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 4 times the local reference, 18 uA at slow_cold against 6.9 uA of load
XMpull out pull vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* COMPENSATION
* The large loads bring their mirror poles within a few times the crossover, so the
* crossover is held near 30 kHz at tt by 7 pF, drawn as two stacked MIM layers over
* one footprint.
XMnull stage1 en_d miller vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCc_1 miller out sky130_fd_pr__cap_mim_m3_1 w=42 l=42
XCc_2 miller out sky130_fd_pr__cap_mim_m3_2 w=42 l=42

* PRESET FOLLOWER
* A small follower of inp that charges the gate of the input pair while it is cut
* from inp. Its wells sit at vdd, so powering it up puts no charge on inp. Its offset
* (24 mV sigma) only sets the step seen when the pair is joined.
XMauxtail auxtail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMauxp auxd inp auxtail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMauxn preset preset auxtail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMauxdiode auxd auxd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMauxmirror preset auxd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* JOIN DELAY
* The gate of the input pair is joined to inp only after en_d and tap have both been
* high for 110 to 340 us, long enough for the buffer to settle on the preset. A pair
* this large moved by a step on a core node would take hundreds of fC from it.
XMrst_n1 rst en_d rst_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrst_n2 rst_1 tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrst_p1 rst en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrst_p2 rst tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 1/60 of the tail current into 0.65 pF
XMwaitsrc wait pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwaitrst wait rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwaitcap vss wait vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* long devices limit the crowbar current of the slow wait edge
XMwaitb_n wait_b wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMwaitb_p wait_b wait vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMjoin_n join wait_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMjoin_p join wait_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
* preset switch closed while enabled and not joined
XMpre_n1 pre_b en_d pre_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_n2 pre_1 wait_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_p1 pre_b en_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_p2 pre_b wait_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_n pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpre_p pre pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT SWITCHES
* Minimum size on inp keeps the charge that its opening and closing leave on a core node small.
XMjoinsw_n inp join gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMjoinsw_p inp wait_b gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpresw_n preset pre gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpresw_p preset pre_b gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_gate gate vss 5f

* POWER-DOWN
* pbias parked at vdd holds every tail off. On enable the sink pulls it down in about
* 1 us without any overshoot of the tail current.
XMholdbias pbias en_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdstage1 stage1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdmirror mirror en_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMholdpull pull en_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends nestar_buffer
