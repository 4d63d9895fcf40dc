NESTAR start-up cases: slow ramp, supply dip, and steps between 1.4 and 1.95 V
.include cells/nestar.spice

* SUPPLY EVENTS
* 0 to vdd in 10 ms; dip to 0.6 V for 100 us at 20 ms; 1.95 V at 25 ms;
* 1.4 V at 30 ms; 1.95 V at 35 ms; end at 40 ms. Edges are 10 us.
Vsupply supply 0 PWL(0 0 10m {vdd} 20m {vdd} 20.01m 0.6 20.11m 0.6 20.12m {vdd}
+ 25m {vdd} 25.01m 1.95 30m 1.95 30.01m 1.4 35m 1.4 35.01m 1.95)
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
tran 2u 40m 0 10u uic
let idd = -i(vsupply)
meas tran idd_live avg idd from=39m to=40m
meas tran vdd_live find v(vdd) at=40m
meas tran fire_live find v(xdut.xref.fire) at=40m
meas tran vref_live find v(vref) at=40m
meas tran ve_live find v(xdut.ve) at=40m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* Each check is 1 ms after its event ends; the final value is taken just before the next.
echo "ramp_10ms_check_s 11e-3" > events.dat
echo "ramp_10ms_final_s 19.99e-3" >> events.dat
echo "dip_check_s 21.12e-3" >> events.dat
echo "dip_final_s 24.99e-3" >> events.dat
echo "step_down_check_s 31.01e-3" >> events.dat
echo "step_down_final_s 34.99e-3" >> events.dat
echo "step_up_check_s 36.01e-3" >> events.dat
echo "step_up_final_s 40e-3" >> events.dat
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vref
.endc
.end
