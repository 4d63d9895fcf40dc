NESTAR test mode: pin error and VREF shift over every selection change from a live core
.include cells/nestar.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS THROUGH THE TESTER
* test_sel is set to VE at 2.5 ms in normal mode, and test mode runs from 3 ms to
* 10 ms. Selections, 1 ms each, from 3 ms: VE(1) VG1(2) VREF(3) VE(1) VREF(0) VG1(2)
* VE(1), so that every ordered pair of tapped nodes is crossed once, and test mode is
* both entered and left with VE selected.
Ven en_drive 0 PWL(0 0 3m 0 3.00001m {vdd} 10m {vdd} 10.00001m 0)
Ren en_drive test_en 1k
Vsel1 sel1_drive 0 PWL(0 0 4m 0 4.00001m {vdd} 6m {vdd} 6.00001m 0 8m 0 8.00001m {vdd} 9m {vdd} 9.00001m 0)
Rsel1 sel1_drive test_sel1 1k
Vsel0 sel0_drive 0 PWL(0 0 2.5m 0 2.50001m {vdd} 4m {vdd} 4.00001m 0 5m 0 5.00001m {vdd} 7m {vdd} 7.00001m 0 9m 0 9.00001m {vdd})
Rsel0 sel0_drive test_sel0 1k

Xdut vdd 0 vref test_en test_sel1 test_sel0 atest itest nestar

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) i(vitest) atest v(xdut.ve) v(xdut.vg1) v(xdut.xref.fire)
tran 1u 11m 0 5u uic

* NORMAL MODE BEFORE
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

* DWELLS
* Each line: selection, then pin, tapped node and VREF 50 us before the dwell ends,
* then the window over which the itest copy of the core current is watched. The first
* window starts 50 us late, while the copy switch closes.
let node_vref = v(vref)
let node_ve = v(xdut.ve)
let node_vg1 = v(xdut.vg1)
set dwell_nodes = ( ve vg1 vref ve vref vg1 ve )
compose dwell_from values 3.05m 4m 5m 6m 7m 8m 9m
compose dwell_end values 3.95m 4.95m 5.95m 6.95m 7.95m 8.95m 9.95m
echo "" > dwells.dat
let index = 0
foreach node $dwell_nodes
  let from = dwell_from[index]
  let to = dwell_end[index]
  meas tran pin find v(atest) at=$&to
  meas tran tapped find node_{$node} at=$&to
  meas tran vref_end find v(vref) at=$&to
  echo "$node $&pin $&tapped $&vref_end $&from $&to" >> dwells.dat
  unlet pin tapped vref_end
  let index = index + 1
end
* NORMAL MODE AFTER
meas tran vref_after find v(vref) at=10.95m
echo "vref_v $&vref_after" > exit.dat

let itest = i(vitest)
set wr_singlescale
set wr_vecnames
wrdata branch.dat itest
.endc
.end
