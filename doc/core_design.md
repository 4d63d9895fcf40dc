# nestar_ref core design

The reference is the self-cascode sub-bandgap core of *Resistorless sub-bandgap voltage reference with self-cascode PTAT and BJT bias* (Sections II and III), sized for SKY130. Q1 (pnp_05v5_W0p68L0p68) carries IE = K1·I from emitter `ve` to vss. M1 is a diode at the bottom (`vg1`) and the input of the NMOS mirror, whose sinks carry the unit current I. M2 and M3, gates at `ve`, form the NMOS self-cascode (SC) pair between `vg1`, `x` and `ve`. Two pfet_01v8_lvt SC pairs follow: M4/M5 between `x` and `c`, and M6/M7 between `c` and `vref`. M3's current is reused by M4 at `x`.

A cascoded PMOS mirror feeds (K1 + 1)·I into `ve` and (K2 + 1)·I into `vref`. Four M8 units, cascoded by a device with its gate at `ve`, close the loop into the mirror input. By KCL I3 = I4 = I6 = I, I2 = I5 = K2·I and I7 = (K2 + 1)·I.

We made one change to the paper's circuit. M2 and M3 sit in their own p-well inside a deep n-well, with the p-well tied to `vg1` (M2's source) and the deep n-well to `ve`. With the bulk at vss, M3 alone sets x = (VE − VT0)/n + φt·ln(2e·ISQ·S3/I), and the body effect keeps `x` too low for the sink under the upper PMOS pair. We checked this with the same M3 and the M1 units widened to 40/8 µm for the same unit current. `x` was then 0.412 V instead of 0.476 V at tt, and the sink under `g4` was left with 88 mV at slow_cold and 62 mV at sf_hot, below the 0.1 V it needs (development operating-point runs of nestar_ref alone, schematic, not a committed bench). With the p-well at `vg1`, x = VE − VGS3. As a result, M1 and M2 divide VE by 2 instead of n + 1, and VREF is 0.60 V.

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
| M4, M5 | 5/5 lvt | 4, 4 | well w1, held by a servo |
| M6, M7 | 5/5 lvt | 2, 3 | well w2, held by a servo |
| M10, M11 (sinks under g4, g6) | 6/8 | 1 each | one M1 unit |
| M8 | 6/8 | 4 | cascode 4/1, gate at ve |
| PMOS mirror units | 4/10 | 4 in, 17 to ve, 7 to vref, 1 to icopy | cascodes 4/0.5 |
| cascode bias | six 1/8 in series | 1 | sink of one unit |
| Cve, Cvg1 | MIM 22 × 22 | | 1 pF each |
| Cg4, Cg6 | MIM 15 × 15 | | 0.5 pF each, for start-up |

Every matched device of the core and the mirror has at least 20 µm² and is a separate instance. The PMOS units are 40 µm² and the mirror input and M8 four units each, because a sensitivity run put most of the VREF mismatch there (see the design notes).

## Well servo of the lvt pairs

The lvt VSG of a 5/5 device at 1 nA moves by about 0.42 V over process and temperature, while the window of the upper devices M4 and M6 (3φt ≤ VSG ≤ source − 0.1 V) is only 0.28 to 0.38 V wide. With the wells tied to the pairs' sources, M4 left saturation at fs from 20 °C up, the sink under g4 ran out of headroom at sf, 0 °C, and at the fast-NMOS corners the pairs gave only 73 to 85 % of their ideal slope.

Each pair's n-well (w1 for M4/M5, w2 for M6/M7) is therefore driven by nestar_wellbias. Two NMOS with a common source split a two-unit tail between the pair's source and its gate line. The device on the gate line is 32 times wider, so it takes one unit when VSG of the upper device is n·φt·ln(64), about 6φt. A short PMOS copy (4/1 µm) of that side pulls the well up, and two sink units pull it down through an lvt floor device, a quarter of M4, whose gate is the same gate line. Where VSG is already above the target (slow_cold, tt, sf_hot), the floor device holds the well 40 to 55 mV above the pair's source, so the well never forward-biases the sources. Raising the well raises the lvt threshold, so the servo holds VSG of M4 and M6 near 6φt wherever the process and temperature put them.

The servo runs while the start-up fires, so that the wells climb with the chain. A well lifted after release drags the gate lines up through the lvt gate capacitance, and only the one-unit sink under each gate line can take that charge away, so VREF is held high for milliseconds. At fs_cold the wells still need about 0.3 V after release, and that corner settles slowly (see `signoff/pending`).

## Slopes at each corner

`make slopes` runs the slopes bench at 1.8 V, 0 and 70 °C, at each corner's process (schematic, run of this revision's cells). The table gives the change from 0 to 70 °C of each part of VREF and, for each pair, its share of the ideal change k/q·ln(ratio)·70 K (33.79 mV for the NMOS pair, 11.74 mV for M4/M5 and 10.46 mV for M6/M7). All changes are in mV.

| Process | VG1 | x − vg1 (share) | c − x (share) | VREF − c (share) | VREF |
|---|---|---|---|---|---|
| tt | −54.52 | 34.33 (1.016) | 11.37 (0.969) | 9.77 (0.934) | +0.96 |
| ss | −53.32 | 34.60 (1.024) | 11.66 (0.993) | 10.43 (0.997) | +3.37 |
| ff | −55.63 | 34.45 (1.020) | 11.34 (0.966) | 9.71 (0.928) | −0.13 |
| fs | −53.42 | 36.14 (1.069) | 12.88 (1.097) | 11.69 (1.117) | +7.29 |
| sf | −54.68 | 33.51 (0.991) | 9.90 (0.843) | 8.84 (0.845) | −2.43 |

The window of the upper lvt devices, in mV at both ends of the sweep: VSG of M4 and M6, the saturation margin (the least VSG less 3φt) and the sink margin (the least gate line less 0.1 V).

| Process | VSG4 0 / 70 °C | VSG6 0 / 70 °C | saturation margin 0 / 70 °C | sink margin 0 / 70 °C |
|---|---|---|---|---|
| tt | 234.7 / 150.8 | 254.3 / 153.5 | 164.0 / 62.0 | 147.8 / 211.5 |
| ss | 296.2 / 187.2 | 315.4 / 209.8 | 225.6 / 98.5 | 80.2 / 170.5 |
| ff | 175.0 / 141.7 | 194.9 / 143.6 | 104.4 / 53.0 | 213.0 / 225.1 |
| fs | 114.9 / 136.9 | 117.2 / 139.9 | 44.3 / 48.1 | 249.9 / 210.6 |
| sf | 418.2 / 300.8 | 439.8 / 326.2 | 347.6 / 212.0 | −17.7 / 78.6 |

With the servo the pairs give 93 to 102 % of their ideal slope at tt, ss and ff, and the window holds at both ends there. At fs the servo lifts the wells furthest, and the pairs give 107 to 112 %, because the well bias itself falls over the sweep and each pair's drain-source voltage grows by about 4 mV per volt of well bias. At sf the pairs give about 84 %. There the wells sit at their floor, since VSG is already above 6φt, and at 0 °C the sink under g4 is 17.7 mV short of its 0.1 V.

## Inversion coefficients

The inversion coefficient IC = ID/(ISQ·W/L) of each core device at its largest current, which is at sf_hot (I = 4.30 nA, function bench, schematic), with ISQ from the device bench at sf_hot (354 nA per square for the nfet, 30.6 nA per square for the lvt pfet). We take IC ≤ 0.1 as deep weak inversion.

| Device | Current | W/L (total) | IC |
|---|---|---|---|
| M1 (one unit), M8, M10, M11 | I | 0.75 | 0.016 |
| M2 | K2·I | 20 | 0.004 |
| M3 | I | 900 | 0.00001 |
| M4 | I | 4 | 0.035 |
| M5 | K2·I | 4 | 0.21 |
| M6 | I | 2 | 0.070 |
| M7 | (K2 + 1)·I | 3 | 0.33 |

M5 and M7, the lower devices of the lvt pairs, are in moderate inversion at sf_hot. This is one cause of the 85 % share at sf, and the temperature coefficient there carries it.

## Mirror network

The PMOS outputs are low-voltage cascodes. Their gate `pcas` comes from a one-unit branch through a stack of six 1/8 µm PMOS, which keeps the mirror devices about six thermal voltages into saturation. `pgate` must carry no capacitance to vss, because the pgate line then lags the supply and its ripple reaches `vref` through the 7:4 ratio of the VREF source to the mirror input. In the layout pgate and pcas run over metal at vdd and away from the quiet nets. `icopy` is one mirror unit with its cascode. The test buffer is biased from its own reference, so the reference has no bias output.

## Start-up

The start-up is static and has 50 devices. Its dead-core reference is the leakage of an NMOS at zero gate drive, mirrored onto `fire`, so it follows the NMOS corner and temperature of the sense device, which is a copy of the core's unit. A 6 × 6 µm MIM from vdd lifts `fire` during the supply ramp, when the leakage alone would take milliseconds. While `fire` is high it pulls `pcas` to vss and `pgate` into `ve`. Returning the kick current into `ve` rather than vss raises VE together with the mirror, so M2 conducts and the PTAT chain comes up from below. A lag detector (1.5 mirror units against one sink unit) boosts `pgate` by a limited amount after a dip leaves the mirror behind the sinks. Once `x` is thrown high while `ve` is up, a series pair of NMOS devices on `x` and `ve` discharges `fire`. At 1.95 V the kick would otherwise run on past a live core and throw the chain above 1 V.

A replica of `x` (four M3 units in the vg1 p-well, over a vg1 sink) feeds two detectors. While x sits about 50 mV below the replica, a switched mirror lifts x by a few sink units. While x sits about 50 mV above it, as in the high state where M3 is off and x follows VREF, vref, g4, g6 and both wells are pulled down, each through a sink limited by vg1, so a collapsed core is never held down. Both detector outputs work in current mode. A diode-connected PMOS on each output takes what the pair sinks beyond its mirror load, so the output stays within a VSG of vdd, and copies of that diode drive the lift and the pulls. The detectors therefore let go within tens of microseconds at 0 °C and any supply. Both detectors are off in normal operation.
