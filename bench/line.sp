NESTAR line sensitivity: supply stepped from 1.4 to 1.95 V under a live core
.include cells/nestar.spice

* SUPPLY
* 1.4 V from 100 us, then 50 mV steps every 4 ms from 5 ms, with 10 us edges
Vsupply supply 0 PWL(0 0 100u 1.4 5m 1.40 5.01m 1.45 9m 1.45 9.01m 1.50 13m 1.50
+ 13.01m 1.55 17m 1.55 17.01m 1.60 21m 1.60 21.01m 1.65 25m 1.65 25.01m 1.70 29m 1.70
+ 29.01m 1.75 33m 1.75 33.01m 1.80 37m 1.80 37.01m 1.85 41m 1.85 41.01m 1.90 45m 1.90
+ 45.01m 1.95)
Rsupply supply vdd 10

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
tran 2u 49.1m 0 20u uic

let idd = -i(vsupply)
meas tran idd_live avg idd from=4m to=5m
meas tran vdd_live find v(vdd) at=5m
meas tran fire_live find v(xdut.xref.fire) at=5m
meas tran vref_live find v(vref) at=5m
meas tran ve_live find v(xdut.ve) at=5m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* Each level is read at the end of its dwell and 0.5 ms before it.
echo "vdd vref vref_early fire" > line.dat
compose level_end values 5m 9m 13m 17m 21m 25m 29m 33m 37m 41m 45m 49m
let index = 0
while index < 12
  let at_end = level_end[index]
  let at_early = level_end[index] - 0.5m
  meas tran vdd_end find v(vdd) at=$&at_end
  meas tran vref_end find v(vref) at=$&at_end
  meas tran vref_early find v(vref) at=$&at_early
  meas tran fire_end find v(xdut.xref.fire) at=$&at_end
  echo "$&vdd_end $&vref_end $&vref_early $&fire_end" >> line.dat
  unlet vdd_end vref_end vref_early fire_end
  let index = index + 1
end
.endc
.end
