NESTAR supply rejection: live start-up, then a small-signal sweep of the supply
.include cells/nestar.spice

Vsupply supply 0 DC {vdd} PWL(0 0 100u {vdd}) AC 1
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
tran 1u 3m 0 10u uic
let idd = -i(vsupply)
meas tran idd_live avg idd from=2m to=3m
meas tran vdd_live find v(vdd) at=3m
meas tran fire_live find v(xdut.xref.fire) at=3m
meas tran vref_live find v(vref) at=3m
meas tran ve_live find v(xdut.ve) at=3m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* The small-signal sweep linearises around its own operating point, so that point
* is written out and compared with the live transient.
op
let vref_op = v(vref)
echo "vref_v $&vref_op" > op.dat
ac dec 20 1 100k
let gain_db = db(v(vref) / v(vdd))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat gain_db
.endc
.end
