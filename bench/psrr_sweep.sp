NESTAR supply rejection against frequency: live start-up, then seven supply tones at once
.include cells/nestar.spice

* SUPPLY WITH TONES
* 3 mV each at 50, 100, 300 Hz, 1, 3, 10 and 30 kHz from 3 ms. Every tone is a whole
* number of cycles over the 20 ms read window, so the tones do not leak into one another.
Vsupply supply 0 PWL(0 0 100u {vdd})
Vtone50 tone1 supply SIN(0 3m 50 3m)
Vtone100 tone2 tone1 SIN(0 3m 100 3m)
Vtone300 tone3 tone2 SIN(0 3m 300 3m)
Vtone1k tone4 tone3 SIN(0 3m 1k 3m)
Vtone3k tone5 tone4 SIN(0 3m 3k 3m)
Vtone10k tone6 tone5 SIN(0 3m 10k 3m)
Vtone30k tone7 tone6 SIN(0 3m 30k 3m)
Rsupply tone7 vdd 10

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
* The 1 us step keeps 30 points in a cycle of the 30 kHz tone.
tran 1u 33m 0 1u uic

* LIVE AT THE START OF THE READ WINDOW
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

* TONE PARTS OVER 13 TO 33 MS
* Each node's mean is taken off first. A straight drift k over the window adds
* -2k/w to each sine part, which the difference of the end values removes.
meas tran vdd_mean avg v(vdd) from=13m to=33m
meas tran vref_mean avg v(vref) from=13m to=33m
meas tran vref_start find v(vref) at=13m
meas tran vref_end find v(vref) at=33m
let drift = (vref_end - vref_start) / 20m
echo "drift_v_per_s $&drift" > window.dat
echo "frequency vdd_sin vdd_cos vref_sin vref_cos" > tones.dat
compose frequencies values 50 100 300 1k 3k 10k 30k
let index = 0
while index < 7
  let f = frequencies[index]
  let w = 2 * pi * f
  let phase = w * (time - 3m)
  let vdd_s = (v(vdd) - vdd_mean) * sin(phase)
  let vdd_c = (v(vdd) - vdd_mean) * cos(phase)
  let vref_s = (v(vref) - vref_mean) * sin(phase)
  let vref_c = (v(vref) - vref_mean) * cos(phase)
  meas tran vdd_s_int integ vdd_s from=13m to=33m
  meas tran vdd_c_int integ vdd_c from=13m to=33m
  meas tran vref_s_int integ vref_s from=13m to=33m
  meas tran vref_c_int integ vref_c from=13m to=33m
  let vdd_sin = 2 * vdd_s_int / 20m
  let vdd_cos = 2 * vdd_c_int / 20m
  let vref_sin = 2 * vref_s_int / 20m + 2 * drift / w
  let vref_cos = 2 * vref_c_int / 20m
  echo "$&f $&vdd_sin $&vdd_cos $&vref_sin $&vref_cos" >> tones.dat
  unlet vdd_s_int vdd_c_int vref_s_int vref_c_int
  let index = index + 1
end
.endc
.end
