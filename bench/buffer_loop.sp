NESTAR test buffer loop gain, broken at inn, for each selected node
* The top cell closes the buffer loop, so this deck places the same blocks with the
* loop opened by a series injection at inn. inn is a gate, so T = -v(atest)/v(inn).

* SUPPLY
Vsupply supply 0 DC {vdd} PWL(0 0 100u {vdd})
Rsupply supply vdd 10

* TEST PINS
* Each pin is pulled to vdd or vss through 1 kOhm; the loop below sets the pulls.
Ren_up vdd test_en 1k
Rsel1_up vdd test_sel1 1T
Rsel1_down test_sel1 0 1k
Rsel0_up vdd test_sel0 1T
Rsel0_down test_sel0 0 1k

* BLOCKS AS IN NESTAR, LOOP OPEN
Xref vdd 0 vref ve vg1 icopy nestar_ref
Xmux vdd 0 vref ve vg1 bufin icopy itest sel_vref sel_ve sel_vg1 copy_en tap nestar_mux
Xbuffer vdd 0 bufin inn atest buf_en tap nestar_buffer
Xlogic vdd 0 test_en test_sel1 test_sel0 sel_vref sel_ve sel_vg1 copy_en buf_en nestar_logic
Vinject atest inn DC 0 AC 1

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) atest inn v(xref.fire) ve
set wr_singlescale
set wr_vecnames
compose sel1_up values 1T 1T 1k
compose sel0_up values 1T 1k 1T
let index = 0
foreach selection vref ve vg1
  let up1 = sel1_up[index]
  let up0 = sel0_up[index]
  let down1 = 1k * 1T / up1
  let down0 = 1k * 1T / up0
  alter rsel1_up = $&up1
  alter rsel1_down = $&down1
  alter rsel0_up = $&up0
  alter rsel0_down = $&down0

  tran 1u 3m 0 10u uic
  let idd = -i(vsupply)
  meas tran idd_live avg idd from=2m to=3m
  meas tran vdd_live find v(vdd) at=3m
  meas tran fire_live find v(xref.fire) at=3m
  meas tran vref_live find v(vref) at=3m
  meas tran ve_live find v(ve) at=3m
  echo "idd_a $&idd_live" > {$selection}_alive.dat
  echo "vdd_v $&vdd_live" >> {$selection}_alive.dat
  echo "fire_v $&fire_live" >> {$selection}_alive.dat
  echo "vref_v $&vref_live" >> {$selection}_alive.dat
  echo "ve_v $&ve_live" >> {$selection}_alive.dat

  op
  let vref_op = v(vref)
  echo "vref_v $&vref_op" > {$selection}_op.dat

  ac dec 20 0.1 100meg
  let loop = -v(atest) / v(inn)
  let gain_db = db(loop)
  let phase_deg = 180 / pi * cph(loop)
  wrdata {$selection}_loop.dat gain_db phase_deg

  * Counters live in the const plot, which every analysis would otherwise shadow.
  setplot const
  let index = index + 1
end
.endc
.end
