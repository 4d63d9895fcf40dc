NESTAR function: start-up, normal mode, then each test selection
.include cells/nestar.spice

* SUPPLY
Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS THROUGH THE TESTER
* test_sel: VREF from 3 ms, VE from 4 ms, VG1 from 5 ms
Ven en_drive 0 PWL(0 0 3m 0 3.00001m {vdd})
Ren en_drive test_en 1k
Vsel1 sel1_drive 0 PWL(0 0 5m 0 5.00001m {vdd})
Rsel1 sel1_drive test_sel1 1k
Vsel0 sel0_drive 0 PWL(0 0 4m 0 4.00001m {vdd} 5m {vdd} 5.00001m 0)
Rsel0 sel0_drive test_sel0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

* UNIT CURRENT
* One M1 unit, held at the core's vg1 by an ideal copy, carries the unit current
* without loading the core and without a probe inside the reference.
Bunit unit_gate 0 V=v(xdut.vg1)
Vunit unit_gate unit_drain 0
XMunit unit_drain unit_drain 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
save vref v(vdd) i(vsupply) i(vitest) atest v(xdut.ve) v(xdut.vg1) v(xdut.bufin)
+ v(xdut.xref.fire) i(vunit)
tran 1u 6m 0 10u uic

* NORMAL MODE
let idd = -i(vsupply)
meas tran idd_normal avg idd from=2m to=2.9m
meas tran vref_normal find v(vref) at=2.9m
meas tran ve_live find v(xdut.ve) at=2.9m
meas tran bufin_normal find v(xdut.bufin) at=2.9m
meas tran fire_normal find v(xdut.xref.fire) at=2.9m
meas tran vdd_normal find v(vdd) at=2.9m
echo "idd_a $&idd_normal" > alive.dat
echo "vdd_v $&vdd_normal" >> alive.dat
echo "fire_v $&fire_normal" >> alive.dat
echo "vref_v $&vref_normal" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* TEST MODE, ONE MILLISECOND EACH
meas tran pin_vref find v(atest) at=3.95m
meas tran node_vref find v(vref) at=3.95m
meas tran pin_ve find v(atest) at=4.95m
meas tran node_ve find v(xdut.ve) at=4.95m
meas tran pin_vg1 find v(atest) at=5.95m
meas tran node_vg1 find v(xdut.vg1) at=5.95m
let unit = i(vunit)
meas tran itest_end find i(vitest) at=5.95m
meas tran unit_end find unit at=5.95m
echo "vref_v $&vref_normal" > function.dat
echo "bufin_v $&bufin_normal" >> function.dat
echo "pin_vref_v $&pin_vref" >> function.dat
echo "node_vref_v $&node_vref" >> function.dat
echo "pin_ve_v $&pin_ve" >> function.dat
echo "node_ve_v $&node_ve" >> function.dat
echo "pin_vg1_v $&pin_vg1" >> function.dat
echo "node_vg1_v $&node_vg1" >> function.dat
echo "itest_a $&itest_end" >> function.dat
echo "unit_a $&unit_end" >> function.dat
.endc
.end
