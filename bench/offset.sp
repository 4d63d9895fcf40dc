NESTAR test pin offset: pin error of each selection from a live core, kept short for mismatch runs
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS THROUGH THE TESTER
* Normal mode to 2 ms, then VREF, VE from 2.6 ms and VG1 from 3.2 ms. The buffer
* joins its input 110 to 340 us after each change, so 0.6 ms a selection is enough.
Ven en_drive 0 PWL(0 0 2m 0 2.00001m {vdd})
Ren en_drive test_en 1k
Vsel1 sel1_drive 0 PWL(0 0 3.2m 0 3.20001m {vdd})
Rsel1 sel1_drive test_sel1 1k
Vsel0 sel0_drive 0 PWL(0 0 2.6m 0 2.60001m {vdd} 3.2m {vdd} 3.20001m 0)
Rsel0 sel0_drive test_sel0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) atest v(xdut.ve) v(xdut.vg1) v(xdut.xref.fire)
tran 1u 3.8m 0 5u uic

* NORMAL MODE
let idd = -i(vsupply)
meas tran idd_live avg idd from=1.5m to=1.95m
meas tran vdd_live find v(vdd) at=1.95m
meas tran fire_live find v(xdut.xref.fire) at=1.95m
meas tran vref_live find v(vref) at=1.95m
meas tran ve_live find v(xdut.ve) at=1.95m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* PIN AND NODE 50 US BEFORE EACH SELECTION ENDS
meas tran pin_vref find v(atest) at=2.55m
meas tran node_vref find v(vref) at=2.55m
meas tran pin_ve find v(atest) at=3.15m
meas tran node_ve find v(xdut.ve) at=3.15m
meas tran pin_vg1 find v(atest) at=3.75m
meas tran node_vg1 find v(xdut.vg1) at=3.75m
echo "vref $&pin_vref $&node_vref" > pins.dat
echo "ve $&pin_ve $&node_ve" >> pins.dat
echo "vg1 $&pin_vg1 $&node_vg1" >> pins.dat
.endc
.end
