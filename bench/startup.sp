NESTAR start-up: VREF 1 ms after a 100 us supply ramp from 0 V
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
tran 1u 10m 0 5u uic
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

echo "check_s 1.1e-3" > events.dat
echo "final_s 10e-3" >> events.dat
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vref
.endc
.end
