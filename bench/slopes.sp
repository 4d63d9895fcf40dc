NESTAR core slopes: node voltages of the PTAT chain at each temperature from 0 to 70 C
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
save vref v(vdd) i(vsupply) v(xdut.ve) v(xdut.vg1) v(xdut.xref.x) v(xdut.xref.c)
+ v(xdut.xref.g4) v(xdut.xref.g6) v(xdut.xref.fire)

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

* RATIOS OF THE THREE PAIRS
* K2*S3/S2 + 1, K2*S4/S5 + 1 and (K2 + 1)*S6/S7 + 1 from the sizes in nestar_core
echo "npair 271" > ratios.dat
echo "pair1 7" >> ratios.dat
echo "pair2 5.6667" >> ratios.dat

* TEMPERATURE STEPS
* A fresh start-up at each temperature, as in the tc bench, read at 10 ms.
echo "temp vg1 x c vref g4 g6 fire" > slopes.dat
foreach celsius 0 70
  set temp = $celsius
  tran 2u 10m 0 20u uic
  meas tran vg1_end find v(xdut.vg1) at=10m
  meas tran x_end find v(xdut.xref.x) at=10m
  meas tran c_end find v(xdut.xref.c) at=10m
  meas tran vref_end find v(vref) at=10m
  meas tran g4_end find v(xdut.xref.g4) at=10m
  meas tran g6_end find v(xdut.xref.g6) at=10m
  meas tran fire_end find v(xdut.xref.fire) at=10m
  echo "$celsius $&vg1_end $&x_end $&c_end $&vref_end $&g4_end $&g6_end $&fire_end" >> slopes.dat
  unlet vg1_end x_end c_end vref_end g4_end g6_end fire_end
end
.endc
.end
