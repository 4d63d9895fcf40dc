NESTAR temperature coefficient: a live start-up at each temperature from 0 to 70 C
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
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

* LIVE CORE AT THE CORNER
tran 2u 10m 0 20u uic
let idd = -i(vsupply)
meas tran idd_live avg idd from=9m to=10m
meas tran vdd_live find v(vdd) at=10m
meas tran fire_live find v(xdut.xref.fire) at=10m
meas tran vref_live find v(vref) at=10m
meas tran ve_live find v(xdut.ve) at=10m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat
echo "temp_c $temp" >> alive.dat

* TEMPERATURE SWEEP
* The circuit has more than one DC solution, so a DC sweep of temperature can leave
* the live state. Each temperature is a fresh start-up instead, read at 9.5 and 10 ms
* so that the figure script can check it has settled.
echo "temp vref vref_early fire vdd" > tc.dat
foreach celsius 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  set temp = $celsius
  tran 2u 10m 0 20u uic
  meas tran vref_end find v(vref) at=10m
  meas tran vref_early find v(vref) at=9.5m
  meas tran fire_end find v(xdut.xref.fire) at=10m
  meas tran vdd_end find v(vdd) at=10m
  echo "$celsius $&vref_end $&vref_early $&fire_end $&vdd_end" >> tc.dat
  unlet vref_end vref_early fire_end vdd_end
end
.endc
.end
