NESTAR itest copy: test current against the core unit current at both ends of its compliance
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST MODE ON VREF FROM 3 MS
Ven en_drive 0 PWL(0 0 3m 0 3.00001m {vdd})
Ren en_drive test_en 1k
Rsel1 test_sel1 0 1k
Rsel0 test_sel0 0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
* The tester holds itest at 0 V until 5 ms, then at vdd - 0.4 V.
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 PWL(0 0 5m 0 5.1m {vdd - 0.4})

* UNIT CURRENT
* One M1 unit, held at the core's vg1 by an ideal copy, carries the unit current
* without loading the core and without a probe inside the reference.
Bunit unit_gate 0 V=v(xdut.vg1)
Vunit unit_gate unit_drain 0
XMunit unit_drain unit_drain 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save vref v(vdd) i(vsupply) i(vitest) itest v(xdut.xref.fire) v(xdut.ve)
+ i(vunit)
tran 1u 7m 0 10u uic

* NORMAL MODE
let idd = -i(vsupply)
meas tran idd_live avg idd from=2m to=2.95m
meas tran vdd_live find v(vdd) at=2.95m
meas tran fire_live find v(xdut.xref.fire) at=2.95m
meas tran vref_live find v(vref) at=2.95m
meas tran ve_live find v(xdut.ve) at=2.95m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* COPY AT BOTH ENDS
let unit = i(vunit)
let itest_a = i(vitest)
meas tran unit_low find unit at=4.9m
meas tran itest_low find itest_a at=4.9m
meas tran pin_low find v(itest) at=4.9m
meas tran unit_high find unit at=6.9m
meas tran itest_high find itest_a at=6.9m
meas tran pin_high find v(itest) at=6.9m
echo "unit_low_a $&unit_low" > itest.dat
echo "itest_low_a $&itest_low" >> itest.dat
echo "pin_low_v $&pin_low" >> itest.dat
echo "unit_high_a $&unit_high" >> itest.dat
echo "itest_high_a $&itest_high" >> itest.dat
echo "pin_high_v $&pin_high" >> itest.dat
.endc
.end
