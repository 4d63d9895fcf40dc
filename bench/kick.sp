NESTAR charge kick: about 3 pC into VREF, VREF error 1 ms later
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

* KICK
* The kick comes at 10 ms because at fs_cold VREF is still settling from its
* start-up at 3 ms, and the figure must judge the pull-back alone.
* A 3.3 V, 1 us pulse through 470 kOhm and a kit NMOS pass device. The pass
* device is off outside the kick, so the source loads vref with its leakage only.
Vkick kick 0 PWL(0 0 10m 0 10.00001m 3.3 10.00101m 3.3 10.00102m 0)
Rkick kick kickd 470k
Vkgate kgate 0 PWL(0 0 9.999m 0 9.99901m 3.3 10.00111m 3.3 10.00112m 0)
XMkick kickd kgate vref 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save vref v(vdd) i(vsupply) i(vkick) v(xdut.xref.fire) v(xdut.ve)
tran 1u 12m 0 5u uic

* LIVE CORE BEFORE THE KICK
let idd = -i(vsupply)
meas tran idd_live avg idd from=9.5m to=9.95m
meas tran vdd_live find v(vdd) at=9.95m
meas tran fire_live find v(xdut.xref.fire) at=9.95m
meas tran vref_live find v(vref) at=9.95m
meas tran ve_live find v(xdut.ve) at=9.95m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* KICK AND CHECK
let ikick = -i(vkick)
meas tran charge integ ikick from=9.99m to=10.1m
meas tran vref_check find v(vref) at=11.0012m
echo "charge_c $&charge" > kick.dat
echo "vref_before_v $&vref_live" >> kick.dat
echo "vref_check_v $&vref_check" >> kick.dat
.endc
.end
