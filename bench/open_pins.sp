NESTAR open test pins: two copies from one supply ramp, one with the test pins driven low, one with them left open
.include cells/nestar.spice

* SUPPLIES
* Each copy has its own supply so that its current is read alone. The pad ring has
* its own source too, so that the leakage it pushes into the open pins is not counted.
Vsupply_low supply_low 0 PWL(0 0 100u {vdd})
Rsupply_low supply_low vdd_low 10
Vsupply_open supply_open 0 PWL(0 0 100u {vdd})
Rsupply_open supply_open vdd_open 10
Vpad pad_ring 0 PWL(0 0 100u {vdd})

* PINS DRIVEN LOW BY THE TESTER
Ren_low test_en_low 0 1k
Rsel1_low test_sel1_low 0 1k
Rsel0_low test_sel0_low 0 1k
Xlow vdd_low 0 vref_low test_en_low test_sel1_low test_sel0_low atest_low itest_low nestar

* OPEN PINS
* Each pad: 1 pF to vss, 0.5 pF of ESD junction to the pad ring, which couples the
* supply ramp onto the pin, and 100 Mohm of leakage to the pad ring, 14 to 20 nA, far
* above the junction leakage of a pad at 70 C.
Cpad_en test_en_open 0 1p
Cesd_en test_en_open pad_ring 0.5p
Rleak_en test_en_open pad_ring 100meg
Cpad_sel1 test_sel1_open 0 1p
Cesd_sel1 test_sel1_open pad_ring 0.5p
Rleak_sel1 test_sel1_open pad_ring 100meg
Cpad_sel0 test_sel0_open 0 1p
Cesd_sel0 test_sel0_open pad_ring 0.5p
Rleak_sel0 test_sel0_open pad_ring 100meg
Xopen vdd_open 0 vref_open test_en_open test_sel1_open test_sel0_open atest_open itest_open nestar

* LOADS
Cvref_low vref_low 0 1p
XMgate_low 0 vref_low 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest_low atest_low 0 100k
Catest_low atest_low 0 50p
Vitest_low itest_low 0 0.5
Cvref_open vref_open 0 1p
XMgate_open 0 vref_open 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest_open atest_open 0 100k
Catest_open atest_open 0 50p
Vitest_open itest_open 0 0.5

.control
save v(vdd_low) v(vdd_open) i(vsupply_low) i(vsupply_open) vref_low vref_open atest_open
+ v(xlow.xref.fire) v(xopen.xref.fire) v(xlow.ve) v(xopen.ve)
+ test_en_open test_sel1_open test_sel0_open
tran 1u 3m 0 5u uic

* BOTH COPIES ALIVE
let idd_low = -i(vsupply_low)
let idd_open = -i(vsupply_open)
foreach copy low open
  meas tran idd_live avg idd_{$copy} from=2m to=2.95m
  meas tran vdd_live find v(vdd_{$copy}) at=2.95m
  meas tran fire_live find v(x{$copy}.xref.fire) at=2.95m
  meas tran vref_live find v(vref_{$copy}) at=2.95m
  meas tran ve_live find v(x{$copy}.ve) at=2.95m
  echo "idd_a $&idd_live" > {$copy}_alive.dat
  echo "vdd_v $&vdd_live" >> {$copy}_alive.dat
  echo "fire_v $&fire_live" >> {$copy}_alive.dat
  echo "vref_v $&vref_live" >> {$copy}_alive.dat
  echo "ve_v $&ve_live" >> {$copy}_alive.dat
  unlet idd_live vdd_live fire_live vref_live ve_live
end

* OPEN PINS AND ATEST
* The ramp peak is taken over the ramp and the settled level from 0.2 ms on.
meas tran atest_open_v avg v(atest_open) from=2m to=2.95m
echo "atest_v $&atest_open_v" > open.dat
echo "" > pins.dat
foreach pin test_en test_sel1 test_sel0
  meas tran ramp_peak max v({$pin}_open) from=0 to=0.2m
  meas tran settled_peak max v({$pin}_open) from=0.2m to=2.95m
  echo "$pin $&ramp_peak $&settled_peak" >> pins.dat
  unlet ramp_peak settled_peak
end
.endc
.end
