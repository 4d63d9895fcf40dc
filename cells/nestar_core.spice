.subckt nestar_core vdd vss ve vg1 vref g4 g6 x c w1 w2

* BJT
* Smallest vertical PNP, biased at K1 = 16 unit currents
XQ1 vss vss ve sky130_fd_pr__pnp_05v5_W0p68L0p68

* VE DIVIDER
* M1 is six units of the NMOS mirror, so it carries K2 = 6 unit currents
XM1_1 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_2 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_3 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_4 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_5 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_6 vg1 vg1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NMOS SELF-CASCODE PAIR
* M2 and M3 sit in their own p-well inside a deep n-well, with the p-well at vg1
* and the deep n-well at ve. With the bulk at vss the body effect of M3 holds x
* about 60 mV lower at the same current, and the sink under g4 then runs out of
* headroom at slow_cold and sf_hot.
* M2 is one 20/1 unit and M3 is 45 of them, so K2*S3/S2 = 270
XM2 x ve vg1 vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_1 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_2 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_3 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_4 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_5 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_6 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_7 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_8 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_9 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_10 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_11 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_12 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_13 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_14 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_15 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_16 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_17 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_18 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_19 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_20 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_21 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_22 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_23 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_24 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_25 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_26 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_27 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_28 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_29 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_30 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_31 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_32 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_33 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_34 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_35 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_36 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_37 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_38 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_39 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_40 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_41 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_42 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_43 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_44 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3_45 ve ve x vg1 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FIRST PMOS SELF-CASCODE PAIR
* Well w1 is held by nestar_wellbias. M4 carries the unit current reused from M3,
* M5 carries K2 units. Four 5/5 units each keep the gate line g4 above 90 mV at
* sf, 0 C, where the well sits at its floor.
XM4_1 g4 g4 x w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4_2 g4 g4 x w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4_3 g4 g4 x w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM4_4 g4 g4 x w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_1 x g4 c w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_2 x g4 c w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_3 x g4 c w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5_4 x g4 c w1 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SECOND PMOS SELF-CASCODE PAIR
* Well w2 is held by nestar_wellbias. M7 carries K2 + 1 units, and S6/S7 = 2/3
* trims the PTAT slope
XM6_1 g6 g6 c w2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6_2 g6 g6 c w2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7_1 c g6 vref w2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7_2 c g6 vref w2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM7_3 c g6 vref w2 sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GATE LINE CAPACITORS
* About 0.5 pF on g4 and g6. The lvt gates couple g4 to c and g6 to vref through
* their wells, and without these the gates ride up with vref during start-up, turn
* off M5 and M7 and leave vref near the rail for milliseconds.
XCg4 g4 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCg6 g6 vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TAP CAPACITORS
* 1 pF each, so that the 35 fF of the mux input moves ve and vg1 by under 1 %
XCve ve vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCvg1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends nestar_core
