.subckt nestar_pulldown vdd vss pin

* A long device at full gate drive sinks 1 to 4 uA from a pin driven high and
* draws nothing while the pin is low. Open, the pin rests within millivolts of vss
* against tens of nA of leakage toward vdd.
XMpull pin vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends nestar_pulldown
