# NESTAR design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic runs at the corner named.

## Reference core

- **The body effect of M3 starves the sink under M4.** With M2 and M3 in the substrate, `x` sat at 0.412 V instead of 0.476 V at tt (M1 units widened to 40/8 µm for the same unit current), and the sink under `g4` kept only 88 mV at slow_cold and 62 mV at sf_hot against the 0.1 V it needs. M2 and M3 now sit in their own p-well at `vg1`, inside a deep n-well at vdd. The stack then divides VE by 2 rather than n + 1, so VREF is about 0.60 V.
- **VREF overcharges during start-up.** `g4` and `g6` follow `c` and `vref` through the lvt well capacitance, so M5 and M7 stay off and VREF rises toward the rail. The chain can only come down at the M3 current deficit, which takes milliseconds. The start-up kick now returns its current into `ve`, and `g4` and `g6` carry 0.5 pF MIM each.
- **A kick into `vg1` chokes M2.** Lifting `vg1` above VE/2 turned M2 off and sent VREF up, and the sense device saw the kick itself. The kick goes into `ve`.
- **Capacitance from `pgate` to vss costs PSRR.** `pgate` lagged the supply and its ripple reached `vref` through the 7:2 ratio of the VREF source (−45.5 dB at tt, −31 dB at fs_cold). Its wire load is drawn to vdd and the M8 cascode was made smaller.
- **The current-reuse node multiplies mismatch.** I3 = I2 + I4 − I5 turns an error ε of the VREF source into 7ε of I3, and σ(VREF) was 7.1 mV at first. 20 µm² PMOS units and a two-unit mirror input brought it to 1.12 % of VREF over 50 samples, which still misses the limit (see `signoff/pending`).
- **The start-up reference follows the wrong corner.** It is the leakage of an lvt device at zero gate drive, which follows the PMOS corner while the core current follows the NMOS one. At sf_hot it is 1/3000 of the unit current, so after a slow ramp the start-up releases before the core has started (84.9 % error 1 ms after a 10 ms ramp, startup_cases bench, sf_hot). Not fixed yet.

## Benches

- **ngspice's default gmin.** The 1 pS gmin puts pA paths across every junction of a nA circuit and moved the line figure of the reference from 0.16 to 0.52 mV at tt. Every run sets gmin = 1e-15 in `signoff/nestar.toml`.
- **Trapezoidal ringing in source currents.** With trapezoidal integration the current of the ideal 0.5 V source on `itest` read between −1.1 and 2.9 nA against a settled 0.91 nA. Every run uses gear integration.
- **DC sweeps leave the live state.** A DC sweep of temperature or supply after a live transient landed on other solutions: VREF at 0.40 V instead of 0.61 V at slow_cold, and VREF at 1.76 to 1.79 V with the start-up released in 6 of the 40 mismatch samples whose logs were read. The tc and line benches now step temperature or supply under transients and check that every point has settled.
- **The transient starts from the DC value of the supply.** With a DC value on the supply source ngspice took the initial operating point at full supply, so the 100 µs ramp began with a collapse from 1.8 V. Every transient now starts with `uic`, from all nodes at 0 V.
- **Switching edges look like a collapse of the core.** The `itest` current dipped to −20 nA for well under 1 µs at each selection change, from displacement current. The testmode bench now watches the least 10 µs mean of the copy current.
- **A fixed liveness threshold fails a live core at fs_cold.** 20 % of the tt supply current (4.9 nA) is above the whole fs_cold current (4.26 nA). The threshold is now 20 % of the typical current of the corner being run.

## Test buffer

- **The plain mirror-load first stage cannot drive the output device at 0.2 V, fast_hot.** The NMOS output device needs its gate at 0.55 to 0.75 V, above the input pair's sources (VG1 plus 0.1 to 0.3 V), so a pair loaded by a simple NMOS mirror cannot reach it. Both pair drains now go into NMOS diodes and are mirrored onto the first-stage output, one side as a pull-down and the other through an NMOS copy and a PMOS mirror, so that the output can sit at any level.
- **Systematic offset of −4 mV at tt.** The copy device saw 1.0 V against 0.35 V on its diode and carried 13 % more current. Cascodes on the sink and copy devices, biased from a replica of the output device, hold both at the same voltage. The PMOS mirror went to L = 4 µm for the rest. The offset is now −0.3 mV at tt.
- **Offset of −4.9 mV at sf_hot from a two-finger device.** A W = 8 µm, nf = 2 device against a W = 4 µm device gave a ratio of 1.952 at sf_hot and exactly 2 at tt. Every mirror ratio is now built from repeated identical instances.
- **Loop gain of only 58 dB at 0.2 V, fs_cold.** With a W/L = 2/2 pair and W/L = 4 loads the pair had no drain-source voltage left. The pair is now W/L = 1/4 and the loads W/L = 8, which gives 70.6 dB.
- **Settling of 136 to 411 µs at fs_cold after enable.** A 2 nA tail slewed a 1 pF Miller capacitor. The tail is now 20 times the bias current and the Miller capacitor 0.5 pF, which gives 72 to 120 µs.
- **Slow bias start-up.** A pbias line parked at vdd would take about 300 µs to come down on a 0.2 nA sink (hand estimate, not simulated). While disabled, pbias is held at vss and its rail is opened, so on enable the diode pulls it up with full drive.
- **Output off leakage of 53 to 84 pA at 70 °C** with a W = 40 µm output device. W = 10 µm gives 10 to 21 pA.

## Mux and decoder

- **Two selects high at once.** A simultaneous 00 to 11 change of test_sel made sel_ve and sel_vg1 glitch high together, and with only the open-switch feedback both switches could close. Each switch now closes only when its own select is the only one high and both other switches report open, and the decoder delays only the rising edges of sel_ve and sel_vg1.
- **VG1 charge step of 10.5 mV (4 %).** A direct change from VE to VG1 landed bufin, charged to VE, on VG1. The delayed rising edges now route every such change through VREF, which leaves the VREF to VG1 step.
- **Hidden switch overlap.** With a 20 ns time step ngspice stepped over the switch-over and showed no overlap. Development runs of the mux use a 1 ns maximum step.
- **itest switch drop.** With W = 2 µm the drop reached 80 mV at 6 nA in mid-range at slow_cold. W = 4 µm brings it to 52 mV.
- **Logic leakage.** A minimum-length pfet_01v8 leaks 1.9 nA at fast_hot, against about 17 fA at L = 0.5 µm. Every logic device is 0.5 µm long.
- **Supply current readings ring.** Single samples of the supply current ring by µA after edges. Supply figures are therefore averages over a window.
