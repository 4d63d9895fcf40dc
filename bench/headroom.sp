NESTAR headroom: drain-source voltage of every saturated core and mirror device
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
save vref v(vdd) i(vsupply) v(xdut.xref.fire) v(xdut.ve) v(xdut.vg1) v(xdut.xref.x) v(xdut.xref.c)
+ v(xdut.xref.g4) v(xdut.xref.g6) v(xdut.xref.pgate) v(xdut.xref.pcas) v(xdut.xref.d8)
+ v(xdut.xref.sin) v(xdut.xref.sve) v(xdut.xref.sref)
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
echo "temp_c $temp" >> alive.dat

* ONE DEVICE OF EACH MATCHED GROUP
* Each line: device, drain-source voltage at 3 ms, thermal voltages it needs. Upper
* self-cascode devices (M3, M4, M6) need 3, every other saturated device 4. Lower
* self-cascode devices (M2, M5, M7) may sit in triode and are not listed, nor is the
* pcas bias stack, which is a diode. The icopy leg carries no current in normal mode;
* the itest bench covers the copy. Every voltage is a net of nestar_ref, so that the
* bench reads the drawn reference as it reads the schematic.
let vds_m1 = v(xdut.vg1)
let vds_m3 = v(xdut.ve) - v(xdut.xref.x)
let vds_m4 = v(xdut.xref.g4) - v(xdut.xref.x)
let vds_m6 = v(xdut.xref.g6) - v(xdut.xref.c)
let vds_m10 = v(xdut.xref.g4)
let vds_m11 = v(xdut.xref.g6)
let vds_mnb = v(xdut.xref.pcas)
let vds_m8 = v(xdut.xref.d8)
let vds_m8c = v(xdut.xref.pgate) - v(xdut.xref.d8)
let vds_mpin = v(vdd) - v(xdut.xref.sin)
let vds_mcin = v(xdut.xref.sin) - v(xdut.xref.pgate)
let vds_mpve = v(vdd) - v(xdut.xref.sve)
let vds_mcve = v(xdut.xref.sve) - v(xdut.ve)
let vds_mpref = v(vdd) - v(xdut.xref.sref)
let vds_mcref = v(xdut.xref.sref) - v(vref)
meas tran vds_m1_live find vds_m1 at=3m
meas tran vds_m3_live find vds_m3 at=3m
meas tran vds_m4_live find vds_m4 at=3m
meas tran vds_m6_live find vds_m6 at=3m
meas tran vds_m10_live find vds_m10 at=3m
meas tran vds_m11_live find vds_m11 at=3m
meas tran vds_mnb_live find vds_mnb at=3m
meas tran vds_m8_live find vds_m8 at=3m
meas tran vds_m8c_live find vds_m8c at=3m
meas tran vds_mpin_live find vds_mpin at=3m
meas tran vds_mcin_live find vds_mcin at=3m
meas tran vds_mpve_live find vds_mpve at=3m
meas tran vds_mcve_live find vds_mcve at=3m
meas tran vds_mpref_live find vds_mpref at=3m
meas tran vds_mcref_live find vds_mcref at=3m
echo "" > headroom.dat
echo "m1 $&vds_m1_live 4" >> headroom.dat
echo "m3 $&vds_m3_live 3" >> headroom.dat
echo "m4 $&vds_m4_live 3" >> headroom.dat
echo "m6 $&vds_m6_live 3" >> headroom.dat
echo "m10 $&vds_m10_live 4" >> headroom.dat
echo "m11 $&vds_m11_live 4" >> headroom.dat
echo "mnb $&vds_mnb_live 4" >> headroom.dat
echo "m8 $&vds_m8_live 4" >> headroom.dat
echo "m8c $&vds_m8c_live 4" >> headroom.dat
echo "mpin $&vds_mpin_live 4" >> headroom.dat
echo "mcin $&vds_mcin_live 4" >> headroom.dat
echo "mpve $&vds_mpve_live 4" >> headroom.dat
echo "mcve $&vds_mcve_live 4" >> headroom.dat
echo "mpref $&vds_mpref_live 4" >> headroom.dat
echo "mcref $&vds_mcref_live 4" >> headroom.dat
.endc
.end
