.subckt nestar vdd vss vref test_en test_sel1 test_sel0 atest itest

* BLOCKS
xref vdd vss vref ve vg1 icopy nestar_ref
xmux vdd vss vref ve vg1 bufin icopy itest sel_vref sel_ve sel_vg1 copy_en tap nestar_mux
* The follower loop is closed here, so that a stability bench can open it in its own copy of this cell.
xbuffer vdd vss bufin atest atest buf_en tap nestar_buffer
xlogic vdd vss test_en test_sel1 test_sel0 sel_vref sel_ve sel_vg1 copy_en buf_en nestar_logic

* TEST PIN PULL-DOWNS
xpull_en vdd vss test_en nestar_pulldown
xpull_sel1 vdd vss test_sel1 nestar_pulldown
xpull_sel0 vdd vss test_sel0 nestar_pulldown

* WIRES
* wire load estimate
Cwire_ve ve vss 10f
Cwire_vg1 vg1 vss 10f
Cwire_vref vref vss 20f
Cwire_bufin bufin vss 10f
Cwire_icopy icopy vss 10f
Cwire_atest atest vss 20f
Cwire_itest itest vss 20f
.ends
