NESTAR supply rejection: live start-up, then a 100 Hz ripple on the supply
.include cells/nestar.spice

* SUPPLY WITH RIPPLE
* 10 mV at 100 Hz from 3 ms. The drawn reference has more than one DC solution,
* so the rejection is read from the live transient rather than from a small-signal
* run around an operating point.
Vsupply supply 0 PWL(0 0 100u {vdd})
Vripple rippled supply SIN(0 10m 100 3m)
Rsupply rippled vdd 10

* NORMAL MODE, TEST PINS PULLED LOW BY THE TESTER
Ren test_en 0 1k
Rsel1 test_sel1 0 1k
Rsel0 test_sel0 0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) v(xdut.xref.fire) v(xdut.ve)
tran 2u 23m 0 20u uic

* LIVE AT THE START OF THE READ PERIOD
let idd = -i(vsupply)
meas tran idd_live avg idd from=12m to=13m
meas tran vdd_live find v(vdd) at=13m
meas tran fire_live find v(xdut.xref.fire) at=13m
meas tran vref_live find v(vref) at=13m
meas tran ve_live find v(xdut.ve) at=13m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* 100 HZ PARTS OVER ONE PERIOD, 13 TO 23 MS
* Each node's mean is taken off first. A straight drift k over the period adds
* -2k/w to the sine part, which the difference of the end values removes.
let w = 2 * pi * 100
let phase = w * (time - 3m)
meas tran vdd_mean avg v(vdd) from=13m to=23m
meas tran vref_mean avg v(vref) from=13m to=23m
let vdd_s = (v(vdd) - vdd_mean) * sin(phase)
let vdd_c = (v(vdd) - vdd_mean) * cos(phase)
let vref_s = (v(vref) - vref_mean) * sin(phase)
let vref_c = (v(vref) - vref_mean) * cos(phase)
meas tran vdd_s_int integ vdd_s from=13m to=23m
meas tran vdd_c_int integ vdd_c from=13m to=23m
meas tran vref_s_int integ vref_s from=13m to=23m
meas tran vref_c_int integ vref_c from=13m to=23m
meas tran vref_start find v(vref) at=13m
meas tran vref_end find v(vref) at=23m
let drift = (vref_end - vref_start) / 10m
let vdd_sin = 2 * vdd_s_int / 10m
let vdd_cos = 2 * vdd_c_int / 10m
let vref_sin = 2 * vref_s_int / 10m + 2 * drift / w
let vref_cos = 2 * vref_c_int / 10m
echo "vdd_sin_v $&vdd_sin" > ripple.dat
echo "vdd_cos_v $&vdd_cos" >> ripple.dat
echo "vref_sin_v $&vref_sin" >> ripple.dat
echo "vref_cos_v $&vref_cos" >> ripple.dat
.endc
.end
