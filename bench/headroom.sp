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
save vref v(vdd) i(vsupply) v(xdut.xref.fire) v(xdut.ve)
+ @m.xdut.xref.xcore.xm1_1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xcore.xm3_1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xcore.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xref.xcore.xm6_1.msky130_fd_pr__pfet_01v8_lvt[vds]
+ @m.xdut.xref.xmirror.xm10.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xmirror.xm11.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmnb.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xmirror.xm8_1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xmirror.xm8c.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmpin_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmcin_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmpve_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmcve_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmpref_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmcref_1.msky130_fd_pr__pfet_01v8[vds]
+ @m.xdut.xref.xmirror.xmpb_6.msky130_fd_pr__pfet_01v8[vds]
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
* self-cascode devices (M2, M5, M7) may sit in triode and are not listed. The icopy
* leg carries no current in normal mode; the itest bench covers the copy.
meas tran vds_xm1_1 find @m.xdut.xref.xcore.xm1_1.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xm3_1 find @m.xdut.xref.xcore.xm3_1.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xm4_1 find @m.xdut.xref.xcore.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=3m
meas tran vds_xm6_1 find @m.xdut.xref.xcore.xm6_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=3m
meas tran vds_xm10 find @m.xdut.xref.xmirror.xm10.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xm11 find @m.xdut.xref.xmirror.xm11.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xmnb find @m.xdut.xref.xmirror.xmnb.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xm8_1 find @m.xdut.xref.xmirror.xm8_1.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xm8c find @m.xdut.xref.xmirror.xm8c.msky130_fd_pr__nfet_01v8[vds] at=3m
meas tran vds_xmpin_1 find @m.xdut.xref.xmirror.xmpin_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmcin_1 find @m.xdut.xref.xmirror.xmcin_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmpve_1 find @m.xdut.xref.xmirror.xmpve_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmcve_1 find @m.xdut.xref.xmirror.xmcve_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmpref_1 find @m.xdut.xref.xmirror.xmpref_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmcref_1 find @m.xdut.xref.xmirror.xmcref_1.msky130_fd_pr__pfet_01v8[vds] at=3m
meas tran vds_xmpb_6 find @m.xdut.xref.xmirror.xmpb_6.msky130_fd_pr__pfet_01v8[vds] at=3m
echo "" > headroom.dat
echo "xm1_1 $&vds_xm1_1 4" >> headroom.dat
echo "xm3_1 $&vds_xm3_1 3" >> headroom.dat
echo "xm4_1 $&vds_xm4_1 3" >> headroom.dat
echo "xm6_1 $&vds_xm6_1 3" >> headroom.dat
echo "xm10 $&vds_xm10 4" >> headroom.dat
echo "xm11 $&vds_xm11 4" >> headroom.dat
echo "xmnb $&vds_xmnb 4" >> headroom.dat
echo "xm8_1 $&vds_xm8_1 4" >> headroom.dat
echo "xm8c $&vds_xm8c 4" >> headroom.dat
echo "xmpin_1 $&vds_xmpin_1 4" >> headroom.dat
echo "xmcin_1 $&vds_xmcin_1 4" >> headroom.dat
echo "xmpve_1 $&vds_xmpve_1 4" >> headroom.dat
echo "xmcve_1 $&vds_xmcve_1 4" >> headroom.dat
echo "xmpref_1 $&vds_xmpref_1 4" >> headroom.dat
echo "xmcref_1 $&vds_xmcref_1 4" >> headroom.dat
echo "xmpb_6 $&vds_xmpb_6 4" >> headroom.dat
.endc
.end
