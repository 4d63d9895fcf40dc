# NESTAR design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named.

## Reference core

- **The body effect of M3 starves the sink under M4.** With M2 and M3 in the substrate, `x` sat at 0.412 V instead of 0.476 V at tt (M1 units widened to 40/8 µm for the same unit current), and the sink under `g4` kept only 88 mV at slow_cold and 62 mV at sf_hot against the 0.1 V it needs. M2 and M3 now sit in their own p-well at `vg1`, inside a deep n-well at vdd. The stack then divides VE by 2 rather than n + 1, so VREF is about 0.60 V.
- **VREF overcharges during start-up.** `g4` and `g6` follow `c` and `vref` through the lvt well capacitance, so M5 and M7 stay off and VREF rises toward the rail. The chain can only come down at the M3 current deficit, which takes milliseconds. The start-up kick now returns its current into `ve`, and `g4` and `g6` carry 0.5 pF MIM each.
- **A kick into `vg1` chokes M2.** Lifting `vg1` above VE/2 turned M2 off and sent VREF up, and the sense device saw the kick itself. The kick goes into `ve`.
- **Capacitance from `pgate` to vss costs PSRR.** `pgate` lagged the supply and its ripple reached `vref` through the 7:2 ratio of the VREF source (−45.5 dB at tt, −31 dB at fs_cold). Its wire load is drawn to vdd and the M8 cascode was made smaller.
- **The current-reuse node multiplies mismatch.** I3 = I2 + I4 − I5 turns an error ε of the VREF source into 7ε of I3, and σ(VREF) was 7.1 mV at first. 20 µm² PMOS units and a two-unit mirror input brought it to 1.12 % of VREF over 50 samples, which still missed the limit.
- **Where the mismatch came from.** A sensitivity run of nestar_ref at tt, 27 °C (a 2 mV gate source in series with each matched group, one group at a time) gave 6.5 mV of VREF per mV on the PMOS mirror input, 6.8 on M8, 4.8 on the VREF source and 5.1 on M1, against 0.2 to 0.8 on the pair devices. Weighted by the kit's threshold spread of a single unit (0.52 mV for a 6/8 nfet, 1.26 mV for a 4/5 pfet, 60 fixed-seed samples), the mirror input alone gave 5.8 mV of the 7.1 mV. The PMOS units are now 4/10 µm and the mirror input and M8 four units each, and a 30-sample development Monte Carlo of nestar_ref at tt, 27 °C gave 0.61 % instead of 1.12 %. The heavier pgate line slowed the start-up at the cold corners (16 % at fs_cold, 82 % at slow_cold 1.1 ms after the ramp, startup bench), which the start-up had to absorb.
- **The start-up reference follows the wrong corner.** It is the leakage of an lvt device at zero gate drive, which follows the PMOS corner while the core current follows the NMOS one. At sf_hot it is 1/3000 of the unit current, so after a slow ramp the start-up releases before the core has started (84.9 % error 1 ms after a 10 ms ramp, startup_cases bench, sf_hot). See the section "Start-up".


## Temperature coefficient over the corners

The coefficient at 1.8 V was 25 ppm/°C at tt and 98 to 109 at slow_cold, fast_hot and sf_hot, and at fs the chain left its live state above 50 °C (tc bench). The figures below are from development decks of nestar_ref alone at 1.8 V over 0 to 70 °C unless a bench is named.

- **The upper lvt devices leave their window at the cross corners.** At 1 nA the VSG of a 5/5 lvt device falls from 0.44 V (sf, 0 °C) to 0.01 V (fs, 70 °C), 0.42 V in all, of which 0.28 V is process and 0.15 V temperature, and the NMOS-set unit current adds 0.09 V in the same direction. The window of M4 (VSG from 3 φt up to x − 0.1 V) is 0.28 to 0.38 V wide. At fs, 40 °C, VSG4 was 28 mV, so M4 was no longer saturated. At sf, 0 °C, g4 was 53 mV, so the sink under it was not. At fast_hot VSG4 was 96 mV, and the pairs gave 77 % and 74 % of their ideal change (slopes bench).
- **The lvt pairs are not ideal even when saturated.** A pair in isolation (upper device at 1 nA, lower at 6 nA, ideal current sources) gave a drain-source voltage 10 to 20 % above φt·ln(R), which grew by 5 to 9 mV per decade of current from 0.1 to 10 nA, at every size from W/L = 2 to 200 and L from 1 to 10 µm. At a fixed current its change over 0 to 70 °C was 55 to 75 % of the ideal. The specific current of the lvt pfet is 11 to 31 nA per square (device bench), so M5 runs at an inversion coefficient of 0.4 at sf_hot, but lower densities did not remove the effect. A DIBL test (drain of the upper device held 0.2 and 0.5 V below its gate) moved the result by only 1.7 mV per 0.2 V. In the core the pairs reach their slope partly through the rise of the unit current with temperature, which is 3.6 times over the range at ss and 2.5 times at sf, so their share of the slope follows the process.
- **First attempt: a well servo on the absolute level of the gate line.** The n-well of each pair was raised by a servo comparing g4 (or g6) with a vg1-referenced sink, with pairs of S = 10 (5/1 µm). Results: tt 41, ss 45, ff 77, sf 82 ppm/°C, and fs left the live state at 70 °C. In a high state g4 rises with x, so the servo raised the well, which weakened M5 and M7 further: a positive path into the high state.
- **Second attempt: most of the PTAT voltage in the NMOS pair.** With K2·S3/S2 + 1 = 1801 and PMOS ratios of 2.5 (tied wells, K1 = 32), the spread of the slopes between ss and sf halved (3.6 mV against 7.8 mV), but the smaller S2 lowered VE and the unit current, VG1 fell 59 mV over the range, and VREF fell 8 mV at tt (217 ppm/°C). Centring it again needs four times the M3 area or more current, and the window at fast_hot still failed. Not kept.
- **Third attempt: the servo of the first attempt, switched off while the start-up fires.** tt 24, sf 69, ss 92 ppm/°C, and fast_hot and fs fell into the high state at 70 °C through the same positive path. Not kept.
- **The servo that was kept senses VSG itself.** nestar_wellbias splits a two-unit tail between an NMOS whose gate is the pair's source and a 32 times wider one whose gate is the gate line, so that the split depends only on VSG of the upper device, and raises the well until that VSG is about 6 φt. A high x no longer moves it. With the first pair doubled so that g4 stays above 90 mV at sf, 0 °C, the tc bench gave 28.2 (tt), 77.2 (slow_cold), 17.2 (fast_hot) and 48.2 ppm/°C (sf_hot) on the schematic, and fs_cold still failed above 50 °C, where the start-up fired.
- **A well that moves with temperature adds slope.** At fs the servo raised the well from 0.31 to 0.57 V above x between 0 and 30 °C, and VREF rose 5.8 mV. With the wells held by ideal sources 0.5 V above the pairs' sources, fs stayed within 0.6 mV from 0 to 40 °C. Each pair's drain-source voltage grows by about 4 mV per volt of well bias. A target that follows the VGS of M3 (which falls with temperature as the lvt VSG does) held the well nearly constant at tt, but pushed the well to its rail at sf, 0 °C, and was not kept.

## Benches

- **ngspice's default gmin.** The 1 pS gmin puts pA paths across every junction of a nA circuit and moved the line figure of the reference from 0.16 to 0.52 mV at tt. Every run sets gmin = 1e-15 in `signoff/nestar.toml`.
- **Trapezoidal ringing in source currents.** With trapezoidal integration the current of the ideal 0.5 V source on `itest` read between −1.1 and 2.9 nA against a settled 0.91 nA. Every run uses gear integration.
- **DC sweeps leave the live state.** A DC sweep of temperature or supply after a live transient landed on other solutions: VREF at 0.40 V instead of 0.61 V at slow_cold, and VREF at 1.76 to 1.79 V with the start-up released in 6 of the 40 mismatch samples whose logs were read. The tc and line benches now step temperature or supply under transients and check that every point has settled.
- **The transient starts from the DC value of the supply.** With a DC value on the supply source ngspice took the initial operating point at full supply, so the 100 µs ramp began with a collapse from 1.8 V. Every transient now starts with `uic`, from all nodes at 0 V.
- **Switching edges look like a collapse of the core.** The `itest` current dipped to −20 nA for well under 1 µs at each selection change, from displacement current. The testmode bench now watches the least 10 µs mean of the copy current.
- **A fixed liveness threshold fails a live core at fs_cold.** 20 % of the tt supply current (4.9 nA) is above the whole fs_cold current (4.26 nA). A threshold taken from a table of corners then failed any corner outside the table, crossings included. A live core is now told by a supply-current floor of 1 nA (a live core draws tens of unit currents, and the unit current stays above 0.1 nA over the range), the start-up released, and VE and VREF in their windows.

- **The loop-gain bench rested on a small-signal run.** The buffer_loop bench took an AC sweep around its own operating point, and on the extracted reference that point was another DC solution at tt, slow_cold and fs_cold, so the row was refused there. The bench now injects fifteen 1 mV tones (2 to 100 kHz, harmonics of 2 kHz) in series at inn from 3 ms of a live transient, and reads T = −v(atest)/v(inn) at each tone by correlation over 3.5 to 4 ms. At fast_hot and sf_hot it gives 51.5° and 57.6° against 51.4° and 57.5° from the AC sweep of the last CI run, and at tt the loop crosses unity near 28 kHz at −121°, as the AC sweep did. The lowest tone at fs_cold picks up the settling drift of VREF (32 dB at −63° against about 15 dB at −96° an octave up), which does not reach the crossover (signoff sim buffer_loop, extracted reference).

- **No bench left test mode from VE or VG1.** The testmode bench entered test mode on VREF and left it on VREF, and read VREF only during the dwells, so the late fall of the buffer enable and any disturbance after the exit went unchecked. It now selects VE before test mode, walks VE, VG1, VREF (code 3), VE, VREF (code 0), VG1, VE, so that each ordered pair of tapped nodes is still crossed once, leaves test mode with VE selected, and reads VREF 0.95 ms after the exit (testmode.exit_shift_mv, project row test_exit_shift, 0.5 mV as for entering). At tt the exit moves VREF by 0.899 mV (signoff sim testmode, extracted reference). In a development deck VREF dipped 3.1 mV at 0.2 ms and came back over several ms (0.45 mV at 2 ms, 0.09 mV at 10 ms), and an exit with VREF selected gave the same dip. When the itest switch opens, the copy output rises to vdd and leaves saturation, and its gate charge lifts pgate by 3.4 mV. Steering the copy to vss while the switch is open turned the dip into +1.2 mV and −0.9 mV but left 0.82 mV at 0.95 ms, for one more unit current in normal mode, and cutting the input pair of the buffer on the raw enable before its power-down changed nothing (0.88 mV). Neither was kept. The dwell readings are unchanged (0.037 mV at most at tt).

## Test buffer

- **The plain mirror-load first stage cannot drive the output device at 0.2 V, fast_hot.** The NMOS output device needs its gate at 0.55 to 0.75 V, above the input pair's sources (VG1 plus 0.1 to 0.3 V), so a pair loaded by a simple NMOS mirror cannot reach it. Both pair drains now go into NMOS diodes and are mirrored onto the first-stage output, one side as a pull-down and the other through an NMOS copy and a PMOS mirror, so that the output can sit at any level.
- **Systematic offset of −4 mV at tt.** The copy device saw 1.0 V against 0.35 V on its diode and carried 13 % more current. Cascodes on the sink and copy devices, biased from a replica of the output device, hold both at the same voltage. The PMOS mirror went to L = 4 µm for the rest. The offset is now −0.3 mV at tt.
- **Offset of −4.9 mV at sf_hot from a two-finger device.** A W = 8 µm, nf = 2 device against a W = 4 µm device gave a ratio of 1.952 at sf_hot and exactly 2 at tt. Every mirror ratio is now built from repeated identical instances.
- **Loop gain of only 58 dB at 0.2 V, fs_cold.** With a W/L = 2/2 pair and W/L = 4 loads the pair had no drain-source voltage left. The pair is now W/L = 1/4 and the loads W/L = 8, which gives 70.6 dB.
- **Settling of 136 to 411 µs at fs_cold after enable.** A 2 nA tail slewed a 1 pF Miller capacitor. The tail is now 20 times the bias current and the Miller capacitor 0.5 pF, which gives 72 to 120 µs.
- **Slow bias start-up.** A pbias line parked at vdd would take about 300 µs to come down on a 0.2 nA sink (hand estimate, not simulated). While disabled, pbias is held at vss and its rail is opened, so on enable the diode pulls it up with full drive.
- **Output off leakage of 53 to 84 pA at 70 °C** with a W = 40 µm output device. W = 10 µm gives 10 to 21 pA.
- **Random offset of 10 mV (1 sigma, tt).** A sensitivity run of the buffer alone (each device's threshold moved by 1 mV, weighted by the kit's mismatch coefficients) gave 10.0 mV: 7.1 mV from the 4 µm² lvt pair, 6.3 mV from the 2 µm² NMOS loads, which pass 1.3 times their threshold error to the input, and 3.4 mV from the PMOS mirror. The pair is now 33/11 µm, the loads 34/4.25 µm and each PMOS leg two 3/20 µm devices in series, in moderate inversion. The same run gives 1.10 mV, and the 50 mismatch samples of the offset bench give 1.18 mV (signoff sim offset, tt, schematic).
- **The large loads brought the mirror poles down to the crossover.** With the new sizes and the old 0.5 pF the phase margin fell to 8° at tt (development loop run of the buffer alone). The Miller capacitor is now 7 pF, two stacked MIM layers of 42 × 42 µm, and the nulling device W = 4 µm.
- **A copy of the core current makes the buffer 26 times slower at fs_cold than at sf_hot.** With the tail at 100 unit currents and the Miller capacitor sized for sf_hot, the crossover was 2.5 kHz at fs_cold (development loop run), too slow to settle in a dwell after a preset phase. The first stage is now biased from the local reference of the output stage, which gives 38 to 94 nA of tail current and a crossover of 14 to 36 kHz over the corners and crossings (development loop runs). ibias is no longer used.
- **Entering test mode with the large pair moved VREF by 111 mV at fs_cold** (testmode development deck). The tail rose from its floating level of 0.13 V to the input plus VSG, and the gate charge of a 363 µm² device came out of VREF. The small pair did the same with 9 fC, which was the 0.77 mV of the first circuit. The gate of the pair is now cut from bufin while the buffer powers up and during every selection change, held by a preset, and joined to bufin only after the buffer has settled (110 to 340 µs later).
- **Selection changes with the large pair joined moved VREF by up to 3.2 mV at fs_cold** (development deck with the gate joined all the time). A step on bufin that the loop cannot follow at once lends the node hundreds of fC, and a pass through VREF leaves it there. The same cut and join now applies at every change, driven by the tap signal of the mux.
- **A preset at the cascode bias left a step of 0.26 V at the join.** casc sits at 0.66 to 0.79 V, and joining a gate 0.26 V above VREF made VREF jump 52 mV and end 2.3 mV off at fs_cold. The preset is now a small follower of bufin, so the step at the join is its offset (24 mV sigma). Its wells are at vdd, so it draws no charge from bufin as it powers up.
- **A transmission gate at 0.8 V and 1.4 V did not conduct at fs_cold.** With its body at vdd the PMOS of the preset switch had a threshold of 1.1 V, and the NMOS had 0.6 V of drive, so the gate of the pair floated 0.17 V above the preset (development transient of the buffer alone). The preset now follows bufin (0.28 to 0.70 V), where the NMOS conducts.
- **Charge of the switches on bufin.** A 1 µm join switch and a 1/4 µm preset follower input put 0.58 mV on VREF at the VG1 dwell at fs_cold. Minimum sizes (0.42/0.5 µm and 0.42/1 µm) give 0.33 mV (testmode development deck).

## Mux and decoder

- **Two selects high at once.** A simultaneous 00 to 11 change of test_sel made sel_ve and sel_vg1 glitch high together, and with only the open-switch feedback both switches could close. Each switch now closes only when its own select is the only one high and both other switches report open, and the decoder delays only the rising edges of sel_ve and sel_vg1.
- **VG1 charge step of 10.5 mV (4 %).** A direct change from VE to VG1 landed bufin, charged to VE, on VG1. The delayed rising edges now route every such change through VREF, which leaves the VREF to VG1 step.
- **Hidden switch overlap.** With a 20 ns time step ngspice stepped over the switch-over and showed no overlap. Development runs of the mux use a 1 ns maximum step.
- **itest switch drop.** With W = 2 µm the drop reached 80 mV at 6 nA in mid-range at slow_cold. W = 4 µm brings it to 52 mV.
- **Logic leakage.** A minimum-length pfet_01v8 leaks 1.9 nA at fast_hot, against about 17 fA at L = 0.5 µm. Every logic device is 0.5 µm long.
- **Supply current readings ring.** Single samples of the supply current ring by µA after edges. Supply figures are therefore averages over a window.
- **The buffer must know when bufin is about to move.** The mux now gives tap, high while any of its switches is closed, so that tap falls at the start of each break-before-make gap and the buffer cuts its input before the next switch closes.
- **Open test pins float to vdd.** With no pull-down the open_pins bench at tt showed the open pins at 1.8 V, the buffer enabled, 64.5 µA of supply current and atest at 598 mV. Each test pin now has a 0.5/20 µm NMOS to vss with its gate at vdd, which holds an open pin at 2.9 to 3.4 mV against 100 MΩ of leakage to vdd and draws nothing while the pin is low.
- **A 0.42/20 µm pull-down stopped the testmode bench at slow_cold.** ngspice failed at the initial timepoint of the transient (timestep too small, at the PNP), while 0.42/16, 0.42/8 and 0.5/20 µm all ran (signoff sim testmode --corner slow_cold). The pull-down is 0.5/20 µm.


## Layout

Figures here are from development runs on the extracted reference, in a scratch copy whose `nestar_mirror` had its two wire loads deleted and whose `signoff/nestar.toml` had a layout key for `nestar_ref`.

- **Each mirror unit had a drain node of its own.** The first LVS matched nothing in the PMOS array. A unit's mirror drain met only its own cascode source, while the schematic joins the drains of a whole group (sin, sve, sref, scopy), and netgen does not merge series pairs that are then in parallel. Each group now has a bus in every output channel and a track, which made each array row 2.8 µm taller.
- **Latch-up spacing inside the arrays.** Magic flagged p-diffusion more than 15 µm from an n-tap in the middle of the mirror array (LU.3), and n-diffusion in the deep n-well more than 15 µm from a p-tap (LU.2.1). Tap stripes on local interconnect now run through the channels and end on the rings.
- **Facing gate heads in the deep n-well.** Rows 1 and 2 of M2 and M3 have their gate contacts face each other, and 10.77 µm between row centres left 0.20 µm of poly spacing against 0.21 µm. The rows are now 10.9 µm apart.
- **Series links beside a gate contact.** The links of the cascode bias stack pass the next device's gate contact, which the generator draws over the whole length (0.05 µm of metal 1 spacing). The stack devices are drawn with polycov and viagate at 50 %.
- **The MIM cell always brings its bottom plate up to metal 4** on its right edge, with or without bconnect. Top plates are therefore led out on the other side, and each pair of capacitors is mirrored so that their bottom-plate strips face each other.
- **A landing too close to a MIM.** A via landing for the Cve top plate sat 1.27 µm from the capacitor (capm.11). It moved to the left end of the ve bus.
- **Wiring capacitance on pgate costs supply rejection.** The first extraction put 31 fF from pgate to ve and 11 fF to vss, because the pgate bus ran beside the ve bus and across the whole sink array. The same 42 fF added to the schematic took PSRR at 1.4 V from −60.2 to −45.8 dB at tt and from −47.1 to −32.2 dB at fs_cold (schematic psrr runs). The bus and track orders now keep pgate between nets that follow the supply, the quiet nets keep a spare track from them, and the small devices on pgate sit at the end of the sink array next to the pgate track. pgate now has 2 fF to ve and 6.7 fF to vss. Removing single capacitors from the extracted netlist at slow_cold shows that 1 fF from pgate or from sin to vref is still worth about 0.3 dB.
- **fire next to pcas stalls the start-up.** With the fire bus beside the pcas bus (10 fF) the start-up error 1 ms after a 100 µs ramp was 11.6 % at fs_cold, and 0.5 % with that one capacitor removed. Wiring from fire to ground also weakens the lift that Cfire gives fire during the ramp. fire now leaves Mref on metal 4 for a track of its own, Cfire sits over Mref rather than over the pcas lines of the stack, and the fire bus runs only from Msense to the kicks. The error is now 0.95 % at fs_cold and 2.08 % at slow_cold (startup bench).
- **The deep n-well at vdd couples the supply into vg1.** Extraction gives the junction between the p-well at vg1 and the deep n-well at vdd as 322 fF. That capacitor alone in the schematic took PSRR at tt from −60.2 to −42.8 dB and the fs_cold start-up error to 8.4 %. The tie is one line of the layout script (`dnwell_tie`). It is drawn at vdd, as the core netlist states. With ve instead, the extracted reference gives the figures below (psrr and startup benches), and LVS is unchanged, since no device terminal is on the deep n-well.

| Deep n-well on | PSRR tt | PSRR slow_cold | PSRR fs_cold | start-up slow_cold | start-up fs_cold |
|---|---|---|---|---|---|
| vdd | −40.3 dB | −31.4 dB | −26.7 dB | 2.08 % | 0.95 % |
| ve | −49.6 dB | −40.7 dB | −36.1 dB | 0.36 % | 1.28 % |

- **A probe through nestar is not translated.** signoff maps `v(xdut.x1.n)` to the extracted name only where xdut is the drawn cell itself. `v(xdut.xref.xstartup.fire)` through nestar is left as written, and ngspice finds no vector. The ref bench therefore instantiates `nestar_ref` and its next stages itself. Every bench of `signoff/nestar.toml` probes fire the other way, and function, itest and headroom also probe devices by name, which extraction renumbers.
- **Wire loads inside a drawn cell.** `nestar_mirror` holds two ideal capacitors (Cwire_pgate, Cwire_pcas). LVS refuses a schematic with ideal elements before it compares anything, so `signoff/ref.toml` stays open on LVS until they leave the cell.
- **Well junctions are capacitance only.** Magic's extraction for this kit gives the n-well, p-well and deep n-well junctions as capacitors (vdd to vg1 322 fF, c to vss 54 fF, part of vref to vss 58 fF), never as diodes. LVS compares devices one for one after merging parallel ones: a kit diode in the schematic with none drawn fails, and a drawn diode that the schematic lacks fails too (both tried on a small cell). The kit's diodes cannot stand for these junctions in the drawn cell, since a drawn diode_pw2nd or diode_pd2nw is a diffusion junction of its own. The well diodes therefore have to sit outside the cell that LVS compares, for example in a schematic-only cell next to `nestar_ref` in `nestar.spice`, with the areas and perimeters that `make layout` writes to `build/layout/nestar_ref_wells.txt`. Their capacitance is then counted twice in extracted runs, once by Magic and once by the diode model.
- **The redrawn reference.** `layout/nestar_ref.tcl` now draws the netlists with the well bias and the start-up of this revision: 311.87 × 158.10 µm, 49307 µm² (`make layout`, and the figure nestar_ref.area_um2 of `signoff run signoff/ref.toml`). The well bias copies sit in a column right of the lvt pairs, and the start-up in two rows over the deep n-well, with room to the right. `make layout` also writes `build/layout/nestar_ref_wells.txt`, the area and perimeter of each n-well, p-well and deep n-well with its net.
- **Buses of the column met buses of the pairs.** The first LVS of the redrawn reference merged x with c and g6 with w1. The pair buses ran right to their tracks at the same heights at which the gate buses of the well bias rows ran left to theirs. The tracks are now ordered so that no pair bus passes the track of a row bus, and the rows start higher. In the same way the g6 link of the second pair overlapped the down1 bus of the sinks, and now meets its track at the height of its own sink bus.
- **Rows side by side short their buses.** A start-up row placed right of another one took the other's buses through its own channel (fire to pgate, vdd to vss at the ring ties). Rows are stacked, and NMOS and PMOS devices of one row are segments with rings of their own under one pair of channels. Every n-well ring is tied at its top and every p-tap ring at its bottom.
- **Buses packed into slots.** With one bus a net, the lower start-up row would have had 25 buses under it and 10 over it (counted from its netlist), about 25 µm of channel. Buses now share a slot where they do not overlap, and a vss bus in each channel keeps the quiet nets (x, xrep, vref, g4, g6, w1, w2, ve, vg1) apart from those that follow the supply.
- **A vdd shield couples the supply into ve and vref.** The first extraction of the redraw gave 56 fF from vdd to ve and 48 fF from vdd to vref, mostly from the vdd buses that separated them from the mirror drains in every output channel, and from the metal 3 plane at vdd under their metal 4 tracks. Those buses and the plane are now at vss, and the extraction of `signoff run signoff/ref.toml` gives 20.7 fF and 15.1 fF. What is left is their buses over the mirror's n-well.
- **A shield bus in a plane hole floats.** The vss buses next to ve in the mirror channels met the plane inside the hole cut for the ve via, and four floating buses coupled 9 fF each into ve. The plane now reaches back over the edge of the mirror, where those buses meet it.
- **The deep n-well tie at ve is invisible to LVS.** The tie is a via from the ve lines onto the n-well ring of the deep n-well. No device terminal sits on the deep n-well, so LVS matches whatever the tie, and it matched while the replica's deep n-well was left floating by a via that missed its bus (found by reading the script). The extraction shows the tie: 444 fF from ve to vg1.
- **fire wiring held back the first start-up.** With the start-up of the previous revision, the extracted reference had not released 4 ms after the ramp at slow_cold (fire 0.55 V, VREF 263 mV), and released between 6 and 10 ms in a longer development run. In that netlist, with the 8 fF from fire to ground replaced by 2 fF it released by 4 ms, and with 4 fF it had not. fire now stays within the upper start-up row, with Cfire over it. The start-up of this revision, drawn the same way, passes ref_vref at all five corners extracted (583.0 mV at slow_cold, 588.5 mV at fs_cold) with 6.6 fF from fire to ground.
- **Wiring from pgate to ground costs supply rejection.** In the extracted reference, pgate reaches the well bias column and the start-up, and had 48 fF to ground. PSRR at 1.4 V, tt, was −45.8 dB, and −50.9 dB with that one capacitor removed (psrr bench, scratch copy with a layout key). pgate and pcas now run over metal 1 at vdd outside the mirror's n-well, and the start-up's drains on them rise to their lines at its left end. PSRR was then −48.0 dB with 31 fF left, which a split extraction puts mostly in the mirror itself (13 fF) and the start-up row (5.5 fF). With the vdd separation of the next entry it is −47.5 dB (35 fF from pgate to ground). The schematic gives −56.4 dB.
- **The extracted start-up is slow at the cold corners.** The startup bench on the extracted reference gave 7.28 % at slow_cold and 5.73 % at fs_cold 1 ms after the ramp, against 0.21 % and 0.66 % on the schematic. In the slow_cold netlist, removing every capacitor on pgate gave 2.9 %, removing only the 79 fF between pgate and pcas 4.7 %, and removing all wiring capacitance 0.75 %. The metal 1 planes under pgate cost 0.2 % (7.05 % without them). pgate and pcas are now kept apart by vdd everywhere (a vdd bus between rows of the mirror, a vdd track between their tracks, a vdd line between their lines), which leaves 8.4 fF between them and gave 5.38 % at slow_cold and 3.95 % at fs_cold. What was left was spread over the wells of the lvt pairs (2.4 % at slow_cold), pgate (2.1 %) and the core nets (1.9 %). With the well servo of this revision (floor devices of one unit, smaller wells, a 4/1 µm sense copy), the extracted reference gives 2.44 % at slow_cold and 7.01 % at fs_cold, against 0.004 % and 0.17 % on the schematic.
- **Detectors beside their loads did not help.** Splitting the lower start-up row so that each chain detector sat next to its PMOS loads (the high detector's nodes had taken 5 % of the fs_cold error in a capacitor-removal run) gave 7.71 % at slow_cold and 7.53 % at fs_cold on the extracted reference, against 1.70 % and 6.62 % with the loads at the end of the row. The error moves both ways with the parasitics of the detectors and the lift, so the row order was kept.
- **The psrr bench refuses the extracted reference.** With the well servo of this revision, the operating point that the psrr bench takes after its transient is not the live state of the extracted netlist: VREF 306.5 mV against 593.7 mV in the transient at tt, −0.8 mV against 583.5 mV at slow_cold, and at fs_cold 566.5 mV against a transient still at 597.1 mV. The bench therefore prints its failing figure at all three. The schematic gives −56.3 dB at tt and −48.1 dB at slow_cold and is refused at fs_cold, and the extracted netlist of the previous well servo gave −47.5 dB at tt.

- **A bare edge of pgate gives its field to the substrate, whatever lies under it.** The psrr bench at tt, 1.4 V and 0 °C gave −43.7 dB extracted against −53.1 dB on the schematic (signoff sim psrr). Removing capacitors from the extracted netlist, pgate to vss (36.8 fF) alone was worth 4.7 dB, and together with the 46 capacitors from the supply-following nets to the quiet core nets it gave the schematic's figure back. Test cells of the layers alone in Magic show why the metal 1 planes at vdd under pgate did not help: a 10 µm metal 2 wire keeps 0.17 fF to the substrate over an n-well, over a metal 1 plane at vdd and over both, and drops to 0.005 fF only with a neighbour on the same layer 0.3 µm away on each side. A metal 3 wire has 0.88 fF alone, 0.53 fF with one neighbour at 0.6 µm and 0.16 fF with two. So vdd now runs beside pgate on its own layer: a vdd bus under each gate bus of the mirror, a vdd bus in the icopy slot of the mirror row that has no test copy, a vdd track left of the pgate track, a vdd bus under the pgate line over the start-up, a vdd track right of its right track, and a vdd bus beside its bus from each well bias row and from the lag copies. pgate has 17.8 fF to vss (was 36.8 fF) and 400 fF to vdd (was 299 fF). Results (signoff run of nestar.toml in a scratch copy, extracted): psrr_typical_cold −45.9 dB; psrr at 1.4 V −49.3 dB (tt, 27 °C), −40.8 (slow_cold), −54.1 (fast_hot), −30.8 (fs_cold) and −60.1 dB (sf_hot), against −47.2, −38.6, −52.6, −29.5 and −58.4 dB before; startup 0.33 % at slow_cold (0.18 % before). The cell is 334.87 × 159.50 µm.
- **Attempts on the supply coupling of pgate** (psrr bench at tt, 1.4 V, 0 °C, and startup bench at slow_cold, extracted, signoff sim in scratch copies):

| Attempt | pgate to vss | psrr | startup at slow_cold |
|---|---|---|---|
| as drawn | 36.8 fF | −43.7 dB | 0.18 % |
| metal 1 plane at vdd under the buses from the well bias rows to the right tracks | 31.2 fF | −44.3 dB | 1.43 %: the plane also loads the servo's sense lines |
| the same plane and vdd beside pgate on its own layer | 15.9 fF | −46.2 dB | 1.53 % |
| vdd beside pgate outside the mirror only | 21.5 fF | −45.4 dB | 0.30 % |
| vdd beside pgate, mirror included (kept) | 17.8 fF | −45.9 dB | 0.33 % |

## Start-up

Figures here are from `signoff sim` runs of the benches named (schematic), unless a development deck is named.

- **A 0.42/20 µm NMOS stops ngspice at slow_cold.** With the replica bias XMrepbias at W = 0.42 µm, L = 20 µm, every transient at slow_cold stopped at the first time point with "Timestep too small", reported at the PNP. The same deck ran with W = 0.5 µm. The model check file of one development run named that device and a negative Pclm in its bin (W 0.42 to 0.55 µm, L 8 to 20.2 µm) at ss, but a one-device operating point at the same corner did not repeat the message, so the cause inside the model is not settled. XMrepbias is 0.5/20 µm.
- **The lift kept charging the chain after release.** With the low detector switching 25 mV below xrep, the lift ran until about 1 ms at slow_cold, and VREF was 1.62 % (slow_cold) and 1.82 % (fs_cold) off 1 ms after a 100 µs ramp (startup bench). A four times wider x side moves the switching point to about 50 mV below xrep, and the errors are 0.21 % and 0.66 % in the kept version. VREF still rises through its final value near the check time on its way to an overshoot of 7 to 10 % at about 1.5 to 2 ms (development start-up deck), so the margin is small.
- **The well servo is the slowest part of the cold start.** While the start-up fires, the wells sit 0.15 to 0.2 V below the pair sources. After release the servo lifts them at one to three unit currents into about a picofarad of gate-to-well capacitance (estimate), and at fs the well has to rise 0.3 V above x. g4 and g6 follow the wells up, M5 and M7 conduct less, and VREF overshoots to 0.63 V at fs_cold. Holding the wells at their sources while firing slowed the chain (10.9 % at slow_cold), keeping the servo running while firing gave 3.4 % and 1.6 %, and doubling the servo's currents made it ring (VREF 0.85 V at 0.6 ms at tt). None was kept (development start-up decks).
- **A faster release helps fs at 1.8 V but not 1.4 V.** At fs, 0 °C and 1.8 V the kick of the first cut drove the chain into the high state (VREF 1.14 V at 0.2 ms), and VREF had not settled 10 ms later. With the kept version VREF still moves by 0.03 to 0.23 mV over the last 0.5 ms of each 10 ms run from 0 to 25 °C, while the servo lifts the wells, so the tc bench makes no figure at fs_cold. The start-up is released at every temperature there. A sense device of 6/2 µm instead of 6/8 µm settled that case by 10 ms but left 1.37 % at fs_cold, 1.4 V, 1 ms after the ramp (development decks). Not kept.
- **A slow ramp leaves no time at the cold corners.** During a 10 ms ramp at slow_cold, fire sits only 0.2 to 0.5 V above ve, because Cfire lifts it with about 10 pA (hand estimate) while the partly running core discharges it through the sense device. The kick into ve is then weak, the core runs well below its live current until the ramp ends, and 1 ms later VREF is 7.4 % low (3.3 % at fs_cold). After a 100 µs dip at fs_cold the chain comes back at the core's own settling rate and is 5.3 % low 1 ms later (startup_cases bench). A 12 × 12 µm Cfire brought the dip to 0.14 % at slow_cold and 1.5 % at fs_cold but left 10 % after a 100 µs ramp, a 9 × 9 µm Cfire left 9 to 10 %, a sense device of a half or a quarter unit gave 8 to 12 % at the cold corners after a 100 µs ramp, and a 3 µm wide kick device left 5.5 % after the 10 ms ramp at slow_cold (development decks). None was kept.
- **The pull-down fired on the start-up overshoot.** With the high detector at 25 mV above xrep, the overshoot of x after a cold start fired the pull, VREF fell to 0.50 V at 2 ms at slow_cold, and at fs_cold the chain was still recovering at 3 ms, where the headroom bench read M4 at −8.9 mV (headroom bench). At 50 mV the pull stays off in a normal start, and the headroom margin at fs_cold is 15.9 mV.
- **Charge kick.** About 3 pC into VREF lifts x, c, g4, g6 and both wells to about 1.2 V. The first pull-down had most of its strength on vref, so it emptied vref within 0.2 ms while g6 and the wells stayed high, and VREF came back up behind them to 1.0 V. The well servo cannot lower a well past a high gate line, and it pulls the well up while g4 sits above x. Kick bench, error 1 ms after the kick at tt, slow_cold and fs_cold:

| Attempt | tt | slow_cold | fs_cold |
|---|---|---|---|
| first cut, strong pull on vref | 5.1 % | 60.5 % | 17.0 % |
| both wells pulled as well, servo pull-ups opened while pulling (development kick deck) | 10.5 % | 11.9 % | live state lost before the kick |
| gate lines and wells pulled hard, vref weakly, faster release of the pull | 0.10 % | 4.5 % | 19.1 % |
| the same, with the high detector's tail doubled to half a unit so that the pull stops sooner | 0.03 % | 0.05 % | 15.7 % |

The first two rows had the kick at 3 ms, where fs_cold was still settling from its start-up (VREF 0.629 V against 0.567 V), so the kick now comes at 10 ms. The last version is kept. It adds 0.2 nA of standing current, and the start-up draws 1.66 nA after release at tt (development run with a 0 V source in its supply line). With the smaller tail the pull ran for about 0.15 ms past the threshold at slow_cold, and g4, g6 and the wells were pulled below their live values. At fs_cold the wells are still pulled to the pair sources, and the servo needs more than 1 ms to lift them the 0.3 V that fs needs.
- **Crossings.** The start-up benches were run once at the crossings of `make crossings` (signoff sim on the crossings configuration). The start-up missed at fs_hot (5.3 % 1 ms after the ramp, 7.2 % with the first cut), where the servo lifts the wells from about 0.55 V to 1.32 V over 3 ms. After a 10 ms ramp VREF was 1.24 % off at fs_hot and 13.8 % at ss, 0 °C with low capacitance (ss_cold_low_c), and after a dip 13.4 % and 1.47 %. The kick missed at fs_hot (17.8 %) and at ss_cold_low_c (3.9 %). The restoring current was 0.74 units at ff_cold against 1.82 with the first cut: with VREF held at its live value from the start, x overshoots, the pull fires, and its well pull-downs keep x above the threshold while VREF cannot move, so the step 50 mV below the live value is read while that state decays. A free VREF does not stay there. Pulling the wells to their sources instead, or through sinks a quarter as wide, removed this and left 7.5 % and 6.2 % on the kick at slow_cold (development runs). The start-up, start-up case, kick and restore rows were met at ss_hot, ff_cold (restore aside), sf_cold and ff_hot_high_c.
- **The slow mode at the cold corners is the well servo after release.** Development decks of the whole circuit (100 µs ramp, then the supply stepped by 50 mV at 12 ms) read every loop node. At slow_cold a 50 mV step moved VREF by under 1 mV and it settled within 1 ms, so the line miss there came only from the start-up overshoot (VREF 640 mV at 1.5 ms against 582.9 mV, still moving 106 µV over the last 0.5 ms of the first level of the line bench). At fs_cold the wells rose from 0.36 V at 0.5 ms to 0.80 V at 4 ms and settled at 0.757 V only near 8 ms, g4 and g6 were 80 and 72 mV above their final values at 2.5 ms, and VREF peaked at 632 mV. No detector of the start-up sat near its threshold in normal operation at either corner (low, high and lag within 25 mV of vdd, fire at tens of µV). The sense diodes of the servos drifted for 20 ms at slow_cold, where their side of the split carries almost nothing, with no effect on VREF.
- **A moving well drags the gate lines.** The gate-to-well capacitance of M4, M5 and the floor device couples every move of a well into its gate line, which only its one-unit sink can discharge. VREF follows the gate lines, so a well rising 0.2 V/ms after release held VREF 40 to 60 mV high at fs_cold. The same coupling gives the servo an immediate response of the wrong sign, so a faster servo rings. Attempts, as the largest VREF error from 1.1 ms on in a 10 ms development start-up deck (slow_cold / fs_cold):

| Attempt | slow_cold | fs_cold |
|---|---|---|
| kept version before this change | 9.8 % at 1.5 ms | 11.4 % at 2.6 ms |
| floor device at half / a quarter of M4 | 8.6 % / 7.9 % | 10.0 % / 9.2 % |
| every servo current doubled by wider devices | 10.9 % | 7.7 % |
| the same with the pull-ups running while firing | 2.1 % | 4.7 %, but the wider devices fall in another model bin and the well target moved (VSG4 at fs_cold 80 mV against 113 mV) |
| gate-side device Ms at 64/16 µm | 9.1 % | 12.0 % |
| servo pull-ups kept running while firing | 3.5 % | 9.8 % |
| only the floor unit Mmin kept running while firing | 3.6 % | 9.7 % |
| short sense copy (4/2 µm), pull-ups running while firing | 3.7 % | 8.1 % |
| faster servo by shorter tail and pull-down devices, or a pull-up copy of 2 or 3 | up to 4.7 % | VREF 0.84 to 1.06 V, the high state |
| one pull-down unit switched off while firing, so the servo lifts the wells before release | 1.3 % | 4.4 %, but 2.8 % at 1.1 ms (startup bench) |
| pull-ups running while firing, short sense copy, floor device a quarter of M4 (kept) | 1.5 % | 5.6 % at 2.1 ms |

- **Kept: the servo runs while the start-up fires.** The pull-ups of nestar_wellbias now stay on while fire is high, so the wells climb with the chain instead of after release, and its inverters and rail switch are gone. The sense copy is 4/2 µm so that the sense node follows within the ramp, and the floor device is a quarter of M4, which puts the floor 39 mV above x at slow_cold instead of 6 mV and lowers g4 there by 10 mV. Results (signoff sim, schematic): line 555 ppm/V and PSRR −48.1 dB at slow_cold, now made; startup 0.79 % (slow_cold) and 0.47 % (fs_cold); startup_ramp_10ms 2.43 % and 2.35 % (was 7.4 % and 3.3 %); startup_dip 1.41 % and 4.56 % (was 1.34 % and 5.3 %); kick 0.46 % at slow_cold and 16.4 % at fs_cold; tc 22.0 (tt), 18.5 (fast_hot), 55.8 (sf_hot, was 48.8) and 82.1 ppm/°C (slow_cold); headroom 6.7 mV at fast_hot and 13.7 mV at sf_hot. At fs_cold the wells still need 0.3 V after release, so line, PSRR and tc make no figure there, and VREF still overshoots by 5.6 % at 2.1 ms while the startup row, read at 1.1 ms, is met.
- **A 4/1 µm sense copy keeps slow_cold within 1 % from 1.1 ms on.** After release at slow_cold g4 lagged its final value by 22 mV at 1.1 ms, because the wells were still catching up with x. With the sense copy of the servo at L = 1 µm instead of 2 µm (same width, so the same model bin and the same well target: VSG4 113.5 mV at fs_cold in both) the pull-up follows the gate line sooner, and the startup bench gives VREF within 0.43 % of its final value from 1.1 ms on at slow_cold (largest error at 1.23 ms), 0.023 % at tt and 0.002 % at fast_hot and sf_hot. fs_cold still peaks at 5.3 % at 2.05 ms. Other results of this version (signoff sim, schematic): startup 0.004 % (slow_cold) and 0.17 % (fs_cold); startup_ramp_10ms 3.36 % and 2.90 %; startup_dip 1.41 % and 4.39 %; kick 0.49 % and 16.4 %; tc 23.0 (tt), 17.7 (fast_hot), 55.8 (sf_hot) and 82.2 ppm/°C (slow_cold). At fs_cold and 1.8 V the tc bench now settles at every temperature but 0 °C, where VREF moves 21 µV over the last 0.5 ms against the 20 µV allowed.
- **The fs_cold tc run at 0 °C misses settling by 1 µV.** The tc bench starts afresh at each temperature at 1.8 V, and at fs, 0 °C the kick still drives the chain high first (VREF 0.80 V at 0.6 ms), the pull-down brings it back and the servo then lifts the wells. A sense copy of 4/0.5 µm settled every temperature (176.5 ppm/°C, VREF rising from 567.7 to 574.8 mV, mostly above 50 °C), but moved the well target at fast_hot (VSG4 149 mV against 142.5 mV) and failed startup_step_up and startup_step_down at fs_cold (1.60 % and 1.18 %). A floor device of 3/5 µm settled every temperature too (182.5 ppm/°C) and kept the step rows, but took tc at sf_hot from 55.8 to 58.9 ppm/°C, too close to the limit of 60 to keep. A larger floor device brings back the slow start: 10/5 µm gave 1.21 % at slow_cold from 1.1 ms on and 20/5 µm 2.73 % (development decks). None was kept (signoff sim, schematic, unless a deck is named).
- **Why fs_cold is still slow.** At fs the servo has to lift the wells 0.29 V above x after the kick, at one unit current net (about 0.17 nA) into about a picofarad. A servo made faster by shorter tail and pull-down devices, or by a pull-up copy of 2 or 3, rang into the high state, because the gate-to-well coupling answers a rising well first with a falling VSG4. By hand analysis this is a right-half-plane zero near (n − 1)·gm4 over the gate-to-well capacitance, so the servo cannot be much faster than it is. Wider devices that double its currents move the well target instead. Lifting the wells before release, with one pull-down unit switched off while firing, brought VREF at 3 ms to within 6 to 9 mV but left it 2.8 to 5.0 % high at 1.1 ms, which fails the startup row. Line, PSRR and tc at fs_cold therefore still make no figure, and the startup row there is met at 1.1 ms while VREF peaks 5.3 % high at 2.05 ms.
- **A lower well target shortens the lift but eats the window.** With the gate-side device Ms at 16/8 µm (half the ratio) the target fell to VSG4 = 92 mV at fs_cold and 115.5 mV at fast_hot, and VREF at fs_cold peaked 2.8 % high and was 7.8 mV off at 3 ms. At 8/8 µm VSG4 was 70 mV at fs_cold, below 3φt (70.6 mV), and VREF was still 2.1 mV off at 3 ms, against the 1 mV that the psrr bench allows. Both took slow_cold to 2.1 to 2.2 % from 1.1 ms on (development decks). Not kept. Even at the edge of saturation the servo cannot bring fs_cold to its settled state by 3 ms.
- **Entering test mode at the cold corners.** The testmode bench enters test mode after the start-up, so its VREF shift carried the start-up tail. Before the servo change it read 5.16 mV at slow_cold and 63.1 mV at fs_cold, and with the kept version 0.203 mV and 21.2 mV (signoff sim testmode, schematic). tt, fast_hot and sf_hot stay at 0.009 to 0.020 mV.

- **The restoring current above VREF rests on the high detector, which has no margin extracted.** With VREF held 50 mV above its live value the chain rises with it (x by 42 mV at tt), and the restoring current is 18.5 nA on the schematic, where the high detector fires, but 0.80 nA extracted (0.90 units), where x sits 54 mV above xrep and the detector has not switched. The state is settled (the same current at 4, 6 and 12 ms of a development hold deck). The restore row therefore misses at tt, fast_hot and sf_hot extracted while the start-up and step rows are met there. A detector with its xrep side three times as wide instead of four (threshold about 38 mV instead of 48 mV) gave 1.70, 1.47 and 1.44 units at tt, fast_hot and sf_hot, but 0.95 at slow_cold, where x sits below xrep in the live state, and it fired on the cold start-up overshoot: startup 2.88 % at slow_cold and 7.83 % at fs_cold (against 2.44 and 7.01 %), startup_ramp_10ms 6.70 and 13.3 %, and kick 3.23 % at tt (signoff sim, extracted reference, all five corners). No row changed from missed to met, so it was not kept.

- **A fast ramp to 1.95 V at 0 °C left VREF 25 % low 1 ms later.** The startup bench at vdd = 1.95 V and 0 °C gave 24.9 % at tt and 25.4 % at ss, extracted (signoff sim startup), against 0.73 % and 8.97 % on the schematic. The locked corners meet 0 °C only at 1.4 V, so no row saw it until the project row startup_high_cold. There were two causes. While the supply still ramps, the kick holds pgate near ve, so at 1.95 V the mirror runs at 1.0 to 1.2 V of VSG (0.8 V at 1.4 V), and the kick went on for 20 to 50 µs after vg1 had reached its live value. This threw the chain to 1.1 V (tt) and 1.6 V (ss). The high detector then fired, but high and pull swung from rail to rail on a fraction of a unit. At tt high still had to rise 1.2 V after x had come back below xrep, so the pull held vref, g4, g6 and both wells down about 0.4 ms too long, and VREF fell to 0.40 V and came back only at the rate of the well servo. The lift of the low detector had the same slow release and stayed on during the throw.
- **Kept: current-mode detector outputs and an end to the kick once the chain is thrown.** A diode-connected 0.42/4 µm PMOS on high takes what the x side sinks beyond the mirror, pullp (4/0.5 µm, 76 clamps) copies it into an NMOS diode on pull, and the pull devices copy that diode. A one-unit pull-down at vg1 would have fought the diode, so four units hold pull at vss instead, below which pullp does nothing. The high detector's tail is one unit (was half), and the low detector has the same clamp with a half-unit tail (was a quarter). A 0.42/8 µm NMOS on x in series with a 1/1 µm NMOS on ve discharges fire once the chain is thrown. Results (signoff run of nestar.toml in a scratch copy, extracted): startup 0.047 % (tt), 0.18 % (slow_cold), 0.002 % (fast_hot), 0.20 % (fs_cold) and 0.0004 % (sf_hot), so the startup row is met at every corner and fault_startup can be judged; startup_high_cold 0.071 % (tt) and 0.47 % (slow_cold); kick 0.13 % at tt (was 2.87 %); startup_ramp_10ms 1.83 % and 5.00 % at the cold corners (was 4.93 % and 12.4 %). The two tails add about 0.75 unit, and the supply current at tt is 34.1 nA (was 33.4 nA). On the schematic the startup bench gives 0.53 % (slow_cold), 1.59 % (fs_cold) and 1.10 % (ss, 1.95 V, 0 °C), where VREF crosses its final value near the reading on its way to the overshoot of the slow mode. The cell is 332.87 × 159.50 µm (was 311.87 × 158.10 µm), since the lower start-up row is 20 µm longer.
- **Attempts on the high-supply start.** Development runs of the startup bench on the extracted netlist of the previous drawing, with devices edited in, at tt and ss, 1.95 V, 0 °C, and at the five corners:

| Attempt | tt, 1.95 V, 0 °C | ss, 1.95 V, 0 °C | at 1.4 V cold |
|---|---|---|---|
| clamp on high, pull node swung by a vg1 sink as before | 2.4 % | 12 % | slow_cold 1.4 %, fs_cold 1.3 % |
| fire clamped by three 4/1 µm NMOS diodes to vss | 0.39 % | 3.4 % | slow_cold 68 %, fs_cold 33 %: the kick is cut at 1.4 V too |
| pull discharges fire | 0.19 % | 1.4 % | fs_cold 61 %: the pull fires during the cold start |
| sense device of 6/2 or 24/2 µm | 0.4 to 0.6 % | 4 to 6 % | 24/2 µm: slow_cold 58 % |
| kick device of 0.42/16 µm | 0.49 % | 4.8 % | slow_cold 20 % |
| NMOS follower from vdd to pgate, gate on fire | 0.6 % | 5.6 to 6.3 % | slow_cold 6 to 16 % |
| stronger pulls on vref and the wells | 1.9 to 6.5 % | 3.8 to 25 % | |
| x sense of 4/1 µm to vss | 0.06 % | 3.0 % | slow_cold 22 % |
| pull diode with no hold | 0.16 % | 0.014 % | every figure met, but the pull leaked into the live chain and moved VREF by 0.1 to 0.34 mV |

  The kept version without the ve device met every start-up row but failed the restore bench, which holds VREF at its live value from the ramp on: x followed vref, the x sense held fire low, the core stayed dead, and the restoring current read −0.02 units at tt (signoff run in a scratch copy). With the ve device it reads 0.90 units, as before.

- **Open: no capacitor on vref.** The pin allows any load up to 1 pF, and the startup bench loads vref with 1 pF and an NMOS gate. Without the 1 pF the bench gives 5.50 % at slow_cold and 5.23 % at fs_cold 1 ms after the ramp, against 0.33 and 0.18 % with it, and 0.032 % at tt (signoff sim startup, a scratch copy of the bench, extracted). The cause is not analysed yet, and the case stands in `signoff/pending`.
- **Open: a restart after 1 ms at 0 V.** With the supply ramped up, held for 10 ms, taken to 0 V for 1 ms and ramped again in 100 µs, VREF is 33.1 % (slow_cold) and 33.6 % (fs_cold) off 1 ms after the second ramp, against 0.037 % at tt (signoff sim startup, a scratch copy of the bench, extracted). The cause is not analysed yet, and the case stands in `signoff/pending`.

## Extraction and junctions

- **Well diodes of the kit as a cell beside the reference.** A cell with the kit's well junctions at the drawn areas (deep n-well to substrate, p-well to deep n-well, n-well to substrate), placed beside nestar_ref in `nestar.spice`, could not be simulated as written. The simulation calls every kit device as a subcircuit, and the kit's discrete well-junction diodes are plain diode models, so ngspice stopped with "unknown subckt". The model set the simulation uses has subcircuit forms for the deep n-well junctions (ps2dn, pw2dn) but none for an n-well to substrate. With the two deep n-well diodes at 3156 µm² and 2861 µm², the function bench at tt had not finished after 15 minutes against about 30 s without them, and tc at sf_hot and buffer_loop at tt did not finish either (signoff sim, schematic, stopped by hand). The cell was removed. The leakage stays in `signoff/pending` with a hand estimate.
- **The small-signal operating point of the extracted reference is not the live one.** The psrr bench compares its operating point with the live transient. On the extracted reference the operating point at tt landed at VREF 306.5 mV, and 387 and 402 mV with node sets at the typical live voltages on every net of nestar_ref, while the transient was live at 593.7 mV (psrr bench, extracted, tt). Source stepping and gmin stepping both failed (development operating-point decks of the same netlist). The buffer_loop bench, which does the same for each selection, refused one of its three selections at tt. The psrr bench now reads the rejection from the live transient instead: a 10 mV, 100 Hz ripple on the supply from 3 ms, and the 100 Hz parts of the supply and of VREF over the period from 13 to 23 ms, found by correlation after each mean and a straight drift are taken off. The loop-gain bench still rests on a small-signal run.

## Logic and flow

The decoder is now the routed netlist of `rtl/nestar_logic.sv` from the stock OpenROAD flow on sky130hd, written to SPICE by Yosys (`make logic_netlist`). It has 14 standard cells: three nand2_1, two nor2_1, one xor2_1 and the eight clkdlybuf4s18_1 that the flow puts on the pins. The 30 tap and 276 fill cells of the layout hold no transistors and are left out, and the flow places no decap cells.

- **The decoder's delays had to move.** The plain decoder gives sel_ve and sel_vg1 no delayed rise and buf_en no delayed fall. Each request into the mux now passes a slow-rise stage (0.42/16 µm pull-down on an 8/4 µm MOS gate), and VREF is requested by the decoder or while neither delayed request is up, so a change between VE and VG1 still passes through VREF. The buffer takes the same stage on its enable, with a slow fall. In development decks of the testmode bench, a change from VE to VG1 held the VREF switch closed for 77 ns at tt, 111 ns at fs_cold and 141 ns at slow_cold. Lowering test_en with VE selected closed the VREF switch 20 to 50 ns after the pin, and the buffer's enable fell 60 to 120 ns after that (tt, fs_cold, slow_cold, and fast_hot, whose corner header was written by hand).
- **The standard cells leak more.** Their devices are minimum length. The disabled logic drew 24.5 pA at tt and 465 pA at fast_hot, against 3.5 and 23.7 pA for the hand-written decoder (development deck of the current bench with one ammeter a block). The mux drew 7.5 pA and the buffer 10.8 pA at tt, well inside the 3 nA budget. The kit's standard-cell netlists carry no junction areas, so their junction leakage is not in these figures.
- **A 40 µm die had no room for the power grid.** pdngen stopped with PDN-0185 (insufficient width for the met5 straps of the platform's grid, at a 27.2 µm pitch). The die is 60 × 60 µm.
- **OpenROAD crashed counting fanout violations.** `sta::max_fanout_violation_count` ended the timing pass with a segmentation fault on this design, which sets no fanout limit. The flow script counts slew and capacitance violations only.
- **The routed netlist has the wrong port order for the decks.** OpenROAD writes the ports in alphabetical order and adds VSS and VDD last, and Yosys writes a module marked as top without a `.SUBCKT` line. The flow script wraps the routed module in one with the cell's port order, flattens it, keeps the routed net names and clears the top mark before `write_spice`. Each cell's stub takes its port order from the kit's subcircuit, and the script stops if an instance's pins differ from the kit's.

## Model

`model/nestar.sv` is a timed real-number model of the reference, the test mux and buffer and the itest copy, run in Icarus Verilog. It follows the core equations: VE of Q1 at K1 times the unit current I(T), VG1 from the divider, and the three φt·ln terms of the pairs with their design ratios, each with a fitted offset, excess, square term and a leakage term that grows e-fold every 10 °C. The model bench (`bench/model.tcl`) fits these terms from block runs of the extracted reference at the corner (eight temperatures at the corner's supply, 1.4 and 1.95 V at its temperature, a start-up and a test-mode run), never from the whole-circuit run. It writes its fit to `fit.svh` in its run folder, and `make model_fit` gathers the five corners' fits into `model/nestar_fit.svh`, whose tt set is the model's default. The bench then compares the model with the shipped set of its corner, and also its own fit, with the whole circuit at 15 temperatures. The current and size ratios of the core are design values and are never fitted.

| Corner | model.vref_error_mv | model tc (ppm/°C) | start-up delay (µs) | buffer τ (µs) |
|---|---|---|---|---|
| tt | 0.054 | 23.2 | 336 | 5.2 |
| slow_cold | 0.050 | 82.5 | 1529 | 10.8 |
| fast_hot | 0.193 | 15.7 | 345 | 4.4 |
| fs_cold | 0.090 | 177.6 | 5130 | 12.3 |
| sf_hot | 0.010 | 55.7 | 52 | 6.4 |

The figures are from the second of two `make model_fit` runs on the tree of commit 130b272, which ships the sets, with the reference extracted; the shipped sets and the fit of the run agree to the printed digit. Each corner takes about 45 s on three cores.

- **The shipped model was 39 mV off the circuit.** Every parameter fitted from block runs kept a placeholder default, and the bench handed its fit to the model only as overrides in its own run folder, so the agreement row judged a set that was never shipped. With its own values the model was 39.4 mV off at tt, 29.3 (slow_cold), 50.0 (fast_hot), 13.3 (fs_cold) and 69.1 mV (sf_hot), with a tc of 196 ppm/°C (signoff sim model). The row now judges the shipped set of the corner, selected by its macro, and the sets are written by `make model_fit`. A circuit change that moves the fit fails the row until the sets are written again.

- **ngspice's reset restores the deck's temperature.** The block deck changed the supply with `alterparam` and `reset`, and set the temperature before the reset. Every fit run then ran at the header's 27 °C, the model came out flat over temperature and still met the circuit within 0.868 mV at tt. The temperature is now set after the reset, and the fit points differ.
- **The extracted VREF bends up at the hot end.** With each pair fitted by an offset and a thermal-voltage term from five temperatures the fit missed its own points by 0.48 mV at tt. The extracted circuit rises 0.56 mV from 60 to 70 °C, and the NMOS pair, the first lvt pair and the divider all steepen there, which looks like junction and off-state leakage. The fit now uses eight temperatures, and each part has a square term and a leakage term exp((T − 70 °C)/10 °C). The largest fit residual of VREF is 9 µV at tt and 0.18 mV at fast_hot.
- **Ten-millisecond start-ups are not settled at fs_cold.** A 40 ms start-up of the whole extracted circuit at fs, 0 °C and 1.4 V still moved 129 µV over its tenth millisecond, and came within 20 µV of its final 566.48 mV only by about 14 ms (development deck). Every model bench run lasts 20 ms and must move less than 30 µV over its last 2 ms.
- **Model outputs were unknown after power-up.** The combinational blocks of the first model were `always @*`, which waits for a change before its first evaluation. With the pins held low from time zero the reset test found the five decoder outputs, atest_driven and vref_valid unknown (7 unknown outputs). They are now continuous assignments.
- **A run that cannot give a value is no catch.** signoff reads a command bench that exits non-zero as a run without a value, and a planted fault that only makes the bench exit does not count as caught. A dead or unsettled run therefore prints 9999 for model.vref_error_mv and returns normally, while a failed simulation or a missing or garbled file still stops the bench with an error.
- **The fit of a run absorbs a ratio slip, the shipped set does not.** Each pair's fitted excess takes up any change of its ratio. With one M7 unit too many (S6/S7 = 2/4, schematic run in a scratch copy, signoff sim model at tt) the fit of the run met the circuit within 0.054 mV, and its excess of the top pair fell from 0.468 to 0.138 φt, while the shipped set was 9.16 mV off and the row failed. The same schematic run without the slip gives 0.42 mV.
- **One VREF-source unit too many takes the core out of its live state.** With eight units instead of seven, KCL at x leaves M3 no current (I3 = I4 + I2 − I5 = I + 6I − 7I), x follows VREF, and the start-up's high-state pull fights the chain. In a scratch copy with the slip in the netlist and the layout (the planted model fault), the extracted circuit hunted around 0.65 V with VREF moving by up to 42 mV over the last 2 ms at tt, and the model bench printed 9999 at tt and fs_cold.

## Datasheet curves

- **Supply levels of 5 ms do not settle at fs_cold.** The first supply_sweep deck held each 50 mV level for 5 ms, and VREF still moved by 31 to 35 µV over the last 0.5 ms of each level at fs_cold. A development deck with one step from 1.4 to 1.95 V settled to within 30 µV about 8 ms after the step. Levels of 10 ms settle to within 1 µV at every corner (supply_sweep, `make -j2 curves` at 570e53c, extracted reference). The line bench now uses the same levels.
- **Test mode moves VREF more than the dwell readings show.** The tester bench sees VREF move by 2.5 to 4.2 mV at its peak on entering test mode and by 2.4 to 7.1 mV on leaving it, within 1.32 mV 2 ms after leaving and within 0.24 mV 10 ms after (slow_cold) (tester bench, `make -j2 curves` at 570e53c, extracted reference). The testmode bench reads VREF at the end of each 1 ms dwell and 0.95 ms after the exit. The datasheet keeps test mode for the tester.
