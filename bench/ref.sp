NESTAR reference: VREF of the drawn nestar_ref in normal mode, loaded by the blocks it drives
.include cells/nestar_mux.spice
.include cells/nestar_buffer.spice
.include cells/nestar_logic.spice

Vsupply supply 0 PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS PULLED LOW BY THE TESTER
Ren test_en 0 1k
Rsel1 test_sel1 0 1k
Rsel0 test_sel0 0 1k

* DEVICE UNDER TEST AND ITS NEXT STAGES
* Connected as in cells/nestar.spice. nestar_ref is instantiated here rather than
* through nestar, so that its inner nets can be probed by their schematic names.
Xdut vdd 0 vref ve vg1 icopy nestar_ref
Xmux vdd 0 vref ve vg1 bufin icopy itest sel_vref sel_ve sel_vg1 copy_en tap nestar_mux
Xbuffer vdd 0 bufin atest atest buf_en tap nestar_buffer
Xlogic vdd 0 test_en test_sel1 test_sel0 sel_vref sel_ve sel_vg1 copy_en buf_en nestar_logic

* LOADS
* wire load estimates of the top level
Cwire_ve ve 0 10f
Cwire_vg1 vg1 0 10f
Cwire_vref vref 0 20f
Cwire_bufin bufin 0 10f
Cwire_icopy icopy 0 10f
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) v(xdut.fire) v(ve)
tran 1u 4m 0 5u uic
let idd = -i(vsupply)
meas tran idd_live avg idd from=3m to=4m
meas tran vdd_live find v(vdd) at=4m
meas tran fire_live find v(xdut.fire) at=4m
meas tran vref_live find v(vref) at=4m
meas tran ve_live find v(ve) at=4m
echo "idd_a $&idd_live" > alive.dat
echo "vdd_v $&vdd_live" >> alive.dat
echo "fire_v $&fire_live" >> alive.dat
echo "vref_v $&vref_live" >> alive.dat
echo "ve_v $&ve_live" >> alive.dat
.endc
.end
