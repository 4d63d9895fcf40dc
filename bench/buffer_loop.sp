NESTAR test buffer loop gain, broken at inn, for each selected node, from a live transient
* The top cell closes the buffer loop, so this deck places the same blocks with the loop
* opened by a series injection at inn. inn is a gate, so T = -v(atest)/v(inn) at each tone.
* A small-signal run would linearise around its own operating point, which on the extracted
* reference is not the live state, so the tones ride on the live transient instead.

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

* LOOP INJECTION
* Fifteen 1 mV tones on harmonics of 2 kHz from 3 ms, with spread phases to keep the
* sum small. Every tone has whole periods over the read period of 3.5 to 4 ms.
Vinject1 inject1 atest SIN(0 1m 2k 3m 0 0)
Vinject2 inject2 inject1 SIN(0 1m 4k 3m 0 336)
Vinject3 inject3 inject2 SIN(0 1m 6k 3m 0 288)
Vinject4 inject4 inject3 SIN(0 1m 8k 3m 0 216)
Vinject5 inject5 inject4 SIN(0 1m 10k 3m 0 120)
Vinject6 inject6 inject5 SIN(0 1m 12k 3m 0 0)
Vinject7 inject7 inject6 SIN(0 1m 16k 3m 0 216)
Vinject8 inject8 inject7 SIN(0 1m 20k 3m 0 48)
Vinject9 inject9 inject8 SIN(0 1m 24k 3m 0 216)
Vinject10 inject10 inject9 SIN(0 1m 30k 3m 0 0)
Vinject11 inject11 inject10 SIN(0 1m 40k 3m 0 120)
Vinject12 inject12 inject11 SIN(0 1m 50k 3m 0 216)
Vinject13 inject13 inject12 SIN(0 1m 60k 3m 0 288)
Vinject14 inject14 inject13 SIN(0 1m 80k 3m 0 336)
Vinject15 inn inject14 SIN(0 1m 100k 3m 0 0)

* LOADS
Cvref vref 0 1p
XMgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ratest atest 0 100k
Catest atest 0 50p
Vitest itest 0 0.5

.control
save vref v(vdd) i(vsupply) atest inn v(xref.fire) ve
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

  tran 0.5u 4m 0 0.5u uic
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

  * TONE PARTS OVER 3.5 TO 4 MS
  * Means come off first, and a straight drift k adds -2k/w to each sine part.
  * The vectors of atest are named out_*, since meas takes a name starting with "at" for its at= keyword.
  meas tran out_mean avg v(atest) from=3.5m to=4m
  meas tran inn_mean avg v(inn) from=3.5m to=4m
  meas tran out_start find v(atest) at=3.5m
  meas tran out_end find v(atest) at=4m
  meas tran inn_start find v(inn) at=3.5m
  meas tran inn_end find v(inn) at=4m
  let out_drift = (out_end - out_start) / 0.5m
  let inn_drift = (inn_end - inn_start) / 0.5m
  echo "frequency out_sin out_cos inn_sin inn_cos" > {$selection}_tones.dat
  foreach frequency 2e3 4e3 6e3 8e3 10e3 12e3 16e3 20e3 24e3 30e3 40e3 50e3 60e3 80e3 100e3
    let w = 2 * pi * $frequency
    let phase = w * (time - 3m)
    let out_s = (v(atest) - out_mean) * sin(phase)
    let out_c = (v(atest) - out_mean) * cos(phase)
    let inn_s = (v(inn) - inn_mean) * sin(phase)
    let inn_c = (v(inn) - inn_mean) * cos(phase)
    meas tran out_s_int integ out_s from=3.5m to=4m
    meas tran out_c_int integ out_c from=3.5m to=4m
    meas tran inn_s_int integ inn_s from=3.5m to=4m
    meas tran inn_c_int integ inn_c from=3.5m to=4m
    let out_sin = 2 * out_s_int / 0.5m + 2 * out_drift / w
    let out_cos = 2 * out_c_int / 0.5m
    let inn_sin = 2 * inn_s_int / 0.5m + 2 * inn_drift / w
    let inn_cos = 2 * inn_c_int / 0.5m
    echo "$frequency $&out_sin $&out_cos $&inn_sin $&inn_cos" >> {$selection}_tones.dat
  end

  * Counters live in the const plot, which every analysis would otherwise shadow.
  setplot const
  let index = index + 1
end
.endc
.end
