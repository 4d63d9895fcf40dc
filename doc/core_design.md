# nestar_ref core design

The reference is the self-cascode sub-bandgap core of *Resistorless sub-bandgap voltage reference with self-cascode PTAT and BJT bias* (Sections II and III), sized for SKY130. Q1 (pnp_05v5_W0p68L0p68) carries IE = K1·I from emitter `ve` to vss. M1 is a diode at the bottom (`vg1`) and the input of the NMOS mirror, whose sinks carry the unit current I. M2 and M3, gates at `ve`, form the NMOS self-cascode (SC) pair between `vg1`, `x` and `ve`. Two pfet_01v8_lvt SC pairs follow: M4/M5 between `x` and `c`, and M6/M7 between `c` and `vref`. M3's current is reused by M4 at `x`.

A cascoded PMOS mirror feeds (K1 + 1)·I into `ve` and (K2 + 1)·I into `vref`. Two M8 units, cascoded by a device with its gate at `ve`, close the loop into the mirror input. By KCL I3 = I4 = I6 = I, I2 = I5 = K2·I and I7 = (K2 + 1)·I.

We made one change to the paper's circuit. M2 and M3 sit in their own p-well inside a deep n-well, with the p-well tied to `vg1` (M2's source) and the deep n-well to vdd, as the PMOS pairs are tied to their lower sources. With the bulk at vss, M3 alone sets x = (VE − VT0)/n + φt·ln(2e·ISQ·S3/I), and the body effect keeps `x` too low for the sink under the upper PMOS pair. We checked this with the same M3 and the M1 units widened to 40/8 µm for the same unit current. `x` was then 0.412 V instead of 0.476 V at tt, and the sink under `g4` was left with 88 mV at slow_cold and 62 mV at sf_hot, below the 0.1 V it needs (development operating-point runs of nestar_ref alone, schematic, not a committed bench). With the p-well at `vg1`, x = VE − VGS3. As a result, M1 and M2 divide VE by 2 instead of n + 1, and VREF is 0.60 V.

## Device parameters

Every parameter comes from one-device runs at 27 °C (device bench, `make device`, tt). n, VT0 and ISQ are from an nfet_01v8 with W = L = 4 µm, using the gm/ID method (VT0 is the gate voltage where gm·n·φt/ID = 2/3, and ISQ = ID/3 there). m and ISE are from the PNP between 1 and 10 nA.

| Parameter | Value |
|---|---|
| n (nfet, 100 pA) | 1.44 |
| VT0 (nfet, L = 4 µm) | 0.613 V |
| ISQ | 292 nA |
| VGS at 1 nA per square, L = 1 / 2 / 4 / 8 µm | 0.363 / 0.339 / 0.325 / 0.313 V |
| m (PNP) | 1.044 |
| ISE (PNP) | 1.16 aA |
| VE at 4 nA | 0.593 V |

The lvt devices move far more across corners than the nfet. At 1 nA and W = L = 4 µm their VSG is 0.231 V (tt), 0.376 V (slow_cold), 0.059 V (fast_hot), 0.146 V (fs_cold) and 0.276 V (sf_hot). Note that in this kit fs is the fast-PMOS, slow-NMOS corner.

## Equations for SKY130

With the p-well at `vg1`, equation (4) becomes

    VG1 = [VE − (VT0,2 − VT0,1) + n·φt·ln(S2/S1 · (1 − S2/(K2·S3 + S2)))] / 2

M1 (L = 8 µm) and M2 (L = 1 µm) differ in threshold by VT0,2 − VT0,1 = 50 mV. With S1 = 4.5, S2 = 20, S3 = 900 and K2 = 6, VG1 = (VE + 0.006)/2. That is 0.317 V at the simulated VE, against 0.318 V simulated.

Equation (7) becomes

    VE = 2nm/(2n − m) · [φt·ln(2e·ISQ/ISE · K1/K2 · √(S1·S2)) − (VT0,1 + VT0,2)/(2n)]

This gives 1.636 × (0.806 − 0.434) = 0.609 V for VE, against 0.628 V simulated. The unit current follows from the PNP, I = ISE·exp(VE/(m·φt))/K1 = 0.90 nA (0.91 nA simulated).

Equation (3), with the ratios that current reuse sets, is

    VPTAT = φt·ln[(K2·S3/S2 + 1)(K2·S4/S5 + 1)((K2 + 1)·S6/S7 + 1)]

It predicts ln(271 × 7 × 5.67) = 9.3 φt = 0.240 V at 27 °C. The simulated drops are 0.157 V (x − vg1), 0.065 V (c − x) and 0.057 V (vref − c), 0.280 V in all (10.8 φt). Each pair gives about 0.5 φt more than its ideal ratio, and the three ratios fall by 3 % from 0 to 70 °C. Because VG1 falls by 0.78 mV/°C, the PTAT slope has to make up about 9 φt/T. We trimmed the sum to 10.8 φt at 27 °C with S6/S7 = 2/3, which gives VREF = 0.598 V.

## Sizes

K1 = 16 and K2 = 6. K1 is four times the paper's value because every 10 mV of VE is 10 mV of headroom at `x`. I is set near 0.9 nA by S1.

| Device | Size (W/L in µm) | Units | Note |
|---|---|---|---|
| M1 | 6/8 | 6 | NMOS mirror input, K2 units |
| M2 | 20/1 | 1 | p-well at vg1 |
| M3 | 20/1 | 45 | K2·S3/S2 = 270 |
| M4, M5 | 5/5 lvt | 2, 2 | well at c |
| M6, M7 | 5/5 lvt | 2, 3 | well at vref |
| M10, M11 (sinks under g4, g6) | 6/8 | 1 each | one M1 unit |
| M8 | 6/8 | 2 | cascode 4/1, gate at ve |
| PMOS mirror units | 4/5 | 2 in, 17 to ve, 7 to vref, 1 to icopy | cascodes 4/0.5 |
| cascode bias | six 1/8 in series | 1 | sink of one unit |
| Cve, Cvg1 | MIM 22 × 22 | | 1 pF each |
| Cg4, Cg6 | MIM 15 × 15 | | 0.5 pF each, for start-up |

Every matched device has at least 10 µm² and is a separate instance.

## Headroom window

The upper devices M4 and M6 must satisfy 3φt ≤ VSG ≤ source − 0.1 V. The lower bound keeps them saturated, and the upper bound leaves 0.1 V for the NMOS sink under their gates. M3 has only the lower bound. The first table is from development operating-point runs of nestar_ref alone at each corner's own supply and temperature (schematic, not a committed bench). All figures are in mV.

| Corner | 3φt | VSG4 | x − 0.1 | VSG6 | c − 0.1 | VGS3 |
|---|---|---|---|---|---|---|
| tt | 77.6 | 224.0 | 375.8 | 222.1 | 441.1 | 152.1 |
| slow_cold | 70.6 | 326.3 | 377.1 | 324.7 | 435.6 | 183.4 |
| fast_hot | 88.7 | 95.8 | 367.4 | 93.7 | 440.3 | 95.2 |
| fs_cold | 70.6 | 75.5 | 365.0 | 74.0 | 419.1 | 176.6 |
| sf_hot | 88.7 | 339.7 | 380.5 | 337.7 | 457.9 | 101.6 |

The headroom bench checks the same window on the whole circuit. It prints the margin of VSD (VDS) over 3φt for M3, M4 and M6 and over 4φt for the sinks M10 and M11, whose drains are the PMOS gates (headroom bench, CI run, schematic).

| Corner | M3 | M4 | M6 | M10 | M11 |
|---|---|---|---|---|---|
| tt | 74.5 | 146.4 | 144.5 | 148.3 | 215.6 |
| slow_cold | 112.8 | 255.7 | 254.1 | 56.6 | 116.7 |
| fast_hot | 6.5 | 7.1 | 5.0 | 253.3 | 328.3 |
| fs_cold | 106.0 | 4.9 | 3.3 | 295.4 | 351.0 |
| sf_hot | 12.9 | 251.0 | 248.9 | 22.5 | 102.0 |

The window holds at all five corners, but only by 3 to 7 mV at its lower edge (fs_cold, fast_hot) and by 22 mV at its upper edge (sf_hot). The lvt VSG of M4 moves by about 0.4 V over every process and temperature in the range, while `x` is at most VE − 3φt. The window therefore cannot hold over the whole 0 to 70 °C sweep at the cross corners. At sf and 0 °C the sink under g4 has 53 mV, and at fs above 60 °C M4 and M6 fall below 3φt. The tc misses below come from these two cases.

## Mirror network and start-up

The PMOS outputs are low-voltage cascodes. Their gate `pcas` comes from a one-unit branch through a stack of six 1/8 PMOS, which keeps the mirror devices about six thermal voltages into saturation. The mirror input carries two units, which reduces its mismatch and doubles the current that drives `pgate`. `pgate` must carry no capacitance to vss, because the pgate line then lags the supply and its ripple reaches `vref` through the 7:2 ratio of the vref source. For the same reason its wire load is drawn to vdd.

The start-up is static. An lvt device at zero gate drive (2 pA at tt, 19 pA at fs_cold, where the unit current is 160 pA) charges `fire`, helped by a 53 fF MIM from vdd during the ramp. One sink unit on `vg1` discharges it once the core runs. While `fire` is high it pulls `pcas` to vss and `pgate` into `ve`. Returning the kick current into `ve` rather than vss raises VE together with the mirror, so M2 conducts and the PTAT chain comes up from below. The chain can only move down at the rate of the M3 current deficit (at most I into about 2.5 pF), so an overshoot takes milliseconds to recover. For this reason, the lvt gate lines also carry 0.5 pF to vss. Without it, g6 follows vref through the well capacitance, M7 stays off and vref rises to the rail.

`icopy` is one mirror unit with its cascode. The test buffer is biased from its own reference, so the reference has no bias output.

## Results

These are the figures of a first cut tuned at tt, from the CI run `signoff run signoff/nestar.toml` of the whole circuit (schematic). The benches are in `bench/`, and every run sets gmin to 1e-15, since ngspice's default of 1 pS puts pA paths across every junction of a nA circuit.

| Figure | tt | slow_cold | fast_hot | fs_cold | sf_hot | Bench |
|---|---|---|---|---|---|---|
| VREF (mV) | 598.3 | 586.8 | 603.7 | 566.5 | 625.3 | function |
| unit current I (nA) | 0.911 | 0.291 | 2.65 | 0.160 | 4.22 | function (M10 current) |
| supply current, normal mode (nA) | 24.6 | 8.0 | 71.0 | 4.3 | 116.0 | function |
| tc, 0 to 70 °C at 1.8 V (ppm/°C) | 24.9 | 97.9 | 106.9 | fails above 60 °C | 108.6 | tc |
| line, 1.4 to 1.95 V (ppm/V) | 514 | 607 | 524 | 677 | 521 | line |
| PSRR at 100 Hz, 1.4 V (dB) | −60.2 | −51.2 | −66.3 | −47.1 | −67.2 | psrr |
| start-up error at 1.1 ms, 100 µs ramp (%) | 0.002 | 0.91 | 0.0001 | 0.58 | 0.0003 | startup |
| itest against I, at 0 V / at vdd − 0.4 V (%) | 0.13 / 0.16 | 1.75 / 1.72 | 1.71 / 1.77 | 1.98 / 2.02 | 1.49 / 1.44 | itest |

The supply current is 27.05 unit currents, that is (K1 + 1) + (K2 + 1) + 2 + 1, and the start-up reference adds 2 pA at tt. Over 50 mismatch samples at tt (mismatch bench) σ(VREF)/µ is 1.12 %, with every sample's tc at 80 ppm/°C or less. Most of the mismatch comes from the current-reuse node, where I3 = I2 + I4 − I5 turns a mismatch ε of the VREF source into 7ε of I3.

## Known misses

- tc at the four outer corners (98 to 109 ppm/°C against the limit of 60). At fs, VREF leaves its operating point above 60 °C. These follow from the headroom window above.
- Mismatch σ/µ is 1.12 % over 50 samples, above the 1 % limit. In a 50-sample development run, doubling the PMOS unit area and making the NMOS unit four times larger brought it to 0.76 %, but the start-up must be tuned again for the slower gate lines that result.
- Settling is slower than a 150 µs time constant. After a 20 pA step into vref the time constant is 102 µs at tt, 305 µs at slow_cold and 501 µs at fs_cold, and after a 100 pA step into ve it is 250, 682 and 1034 µs (development step runs of nestar_ref alone, not a committed bench). The start-up still lands within 1 % at 1.1 ms at all five corners because it approaches from below.
- One millisecond after a 10 ms ramp, VREF is 84.9 % off at sf_hot and 4.0 % at slow_cold. One millisecond after a 100 µs dip to 0.6 V it is 16.8 % off at slow_cold and 7.1 % at fs_cold (startup_cases bench, CI run). The lvt reference current follows the PMOS corner while the core current follows the NMOS corner, so at sf_hot it is 1/3000 of the unit current, and the start-up releases while the core is still near zero.
- The p-well to deep n-well junction of M2 and M3 is not in the schematic. The kit's model for it did not give a usable leakage in ngspice, so its leakage into `vg1` at 70 °C is unchecked.
- Not run: extraction, the crossings, and the model.
