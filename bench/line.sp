NESTAR line sensitivity: supply stepped from 1.4 to 1.95 V under a live core
.include cells/nestar.spice

* SUPPLY
* 1.4 V from 100 us, then 50 mV steps every 10 ms from 20 ms, with 10 us edges
* The first level waits 20 ms and each later one 10 ms, because at slow_cold and
* fs_cold VREF still moved by more than 20 uV at the end of 4 ms levels.
Vsupply supply 0 PWL(0 0 100u 1.4 20m 1.40 20.01m 1.45 30m 1.45 30.01m 1.50 40m 1.50
+ 40.01m 1.55 50m 1.55 50.01m 1.60 60m 1.60 60.01m 1.65 70m 1.65 70.01m 1.70 80m 1.70
+ 80.01m 1.75 90m 1.75 90.01m 1.80 100m 1.80 100.01m 1.85 110m 1.85 110.01m 1.90
+ 120m 1.90 120.01m 1.95)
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
tran 2u 130.1m 0 20u uic

let idd = -i(vsupply)
meas tran idd_live avg idd from=19m to=20m
meas tran vdd_live find v(vdd) at=20m
meas tran fire_live find v(xdut.xref.fire) at=20m
meas tran vref_live find v(vref) at=20m
meas tran ve_live find v(xdut.ve) at=20m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* Each level is read at the end of its dwell and 0.5 ms before it.
echo "vdd vref vref_early fire" > line.dat
compose level_end values 20m 30m 40m 50m 60m 70m 80m 90m 100m 110m 120m 130m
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
