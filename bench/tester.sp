NESTAR tester sequence: power-up, wait for VREF, test mode through every selection, back to normal mode
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS THROUGH THE TESTER
* VREF is waited for until 10 ms, which covers the slowest corner (fs_cold). Then
* test_en is raised and test_sel steps 0, 1, 2, 3 every 2 ms, test_en falls at 18 ms,
* and VREF is watched for 10 ms more in normal mode.
Ven en_drive 0 PWL(0 0 10m 0 10.00001m {vdd} 18m {vdd} 18.00001m 0)
Ren en_drive test_en 1k
Vsel1 sel1_drive 0 PWL(0 0 14m 0 14.00001m {vdd} 18m {vdd} 18.00001m 0)
Rsel1 sel1_drive test_sel1 1k
Vsel0 sel0_drive 0 PWL(0 0 12m 0 12.00001m {vdd} 14m {vdd} 14.00001m 0 16m 0 16.00001m {vdd}
+ 18m {vdd} 18.00001m 0)
Rsel0 sel0_drive test_sel0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
* The tester's load on atest, and its source at 0.5 V on itest.
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) i(vitest) atest v(xdut.ve) v(xdut.vg1) v(xdut.xref.fire)
tran 1u 28m 0 5u uic

* NORMAL MODE BEFORE
let idd = -i(vsupply)
meas tran idd_live avg idd from=9m to=9.95m
meas tran vdd_live find v(vdd) at=9.95m
meas tran fire_live find v(xdut.xref.fire) at=9.95m
meas tran vref_live find v(vref) at=9.95m
meas tran ve_live find v(xdut.ve) at=9.95m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat

* DWELLS
* Each line: test_sel code, tapped node, dwell start and end, then pin and node
* 50 us before the end, and the supply current over the 0.5 ms before that.
let node_vref = v(vref)
let node_ve = v(xdut.ve)
let node_vg1 = v(xdut.vg1)
set dwell_nodes = ( vref ve vg1 vref )
compose dwell_from values 10m 12m 14m 16m
echo "" > dwells.dat
let index = 0
foreach node $dwell_nodes
  let from = dwell_from[index]
  let to = from + 2m
  let reading = to - 50u
  meas tran pin find v(atest) at=$&reading
  meas tran tapped find node_{$node} at=$&reading
  let quiet = reading - 0.5m
  meas tran idd_dwell avg idd from=$&quiet to=$&reading
  echo "$&index $node $&from $&to $&pin $&tapped $&idd_dwell" >> dwells.dat
  unlet pin tapped idd_dwell
  let index = index + 1
end

* NORMAL MODE AFTER
meas tran atest_after find v(atest) at=27.95m
meas tran idd_after avg idd from=27m to=27.95m
echo "atest_v $&atest_after" > after.dat
echo "idd_a $&idd_after" >> after.dat
echo "enable_s 10e-3" > events.dat
echo "disable_s 18e-3" >> events.dat
echo "end_s 28e-3" >> events.dat

let itest = i(vitest)
let pin = v(atest)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata wave.dat pin itest vref
.endc
.end
