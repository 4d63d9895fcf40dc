NESTAR design review
====================

The plan was worked through by hand against the requirements, concrete case by concrete case, at the worst corner with real loads. Each row below is a case that failed the plan as first written, with its fix and the bench, row or planted fault that covers it. Rows marked *not built* name a part that does not exist yet; they stay in ``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The PMOS self-cascode pairs cannot conduct with pfet_01v8. At 1 nA a W/L = 100 device needs a VSG of 0.59 V (tt) to 0.66 V (ss, 0 °C), while the pairs sit between 0.33 and 0.45 V, so their gates would have to be below vss.
     - serious
     - pfet_01v8_lvt for M4 to M7, each pair in its own n-well tied to its lower source. The NMOS pair carries most of the PTAT voltage so that X stays at 0.42 V or more at 0 °C. The upper PMOS devices are sized for 3φt ≤ VSG ≤ source − 0.1 V at every corner.
     - headroom bench and row (every corner); function and tc rows at five corners
   * - 2
     - A pfet_01v8 input pair of the test buffer cannot reach VE (0.65 V) at 1.4 V, slow and cold. A complementary pair leaves a dead zone near VREF.
     - serious
     - A long pfet_01v8_lvt input pair, which covers 0.2 V (VG1, fast_hot) to 0.69 V (VE, sf cold) at 1.4 V.
     - test_pin row at every corner and selection (testmode bench)
   * - 3
     - A PMOS common-source output stage has no bias window: over-driven at fast_hot with VG1 selected, too weak to source 6.5 µA into 100 kΩ at VE, slow_cold.
     - serious
     - NMOS common-source second stage with a PMOS pull-up of at least twice the largest load current, biased locally and switched by ``en``.
     - buffer_stability and test_pin rows (buffer_loop and testmode benches)
   * - 4
     - A start-up that latches its release leaves the core dead after a supply dip. Pulling only the mirror gate starts nothing while the cascode bias branch is dead. A large ibias device on a core gate line slows the loop to 0.4 to 1 ms at slow_cold.
     - serious
     - Static start-up that fires whenever the core is off and pulls both the mirror gate and the cascode bias line. ibias is a small copy switched at its drain. Every loop node settles with τ ≤ 150 µs.
     - startup row (five corners); startup_ramp_10ms, startup_dip, startup_step_down and startup_step_up rows (startup_cases bench); planted fault fault_startup
   * - 5
     - A bench can pass on a dead core: two zeros compare equal, 1 nA meets the current limit, and an operating point with no current reads −46 dB of supply rejection.
     - serious
     - Every bench starts from a supply ramp and prints a failing figure unless the supply current is at least 20 % of its typical value, the start-up has released and VREF is between 350 and 650 mV. Benches that sweep in DC or AC check that the sweep agrees with the live transient.
     - bench/figures.tcl and its tests; the planted fault fault_startup (the kick device's source on vdd instead of ve), which must fail the startup row
   * - 6
     - Entering test mode or changing selection dumps charge on the core. bufin held at a rail and switched onto VE pulls VE down by about 0.36 V, going from VE to VG1 briefly closes two switches, and switching ibias at its gate pulls the mirror line down.
     - serious
     - bufin stays on VREF in normal mode, 1 pF MIM on VE and on VG1, break before make on every selection change, ibias switched at its drain.
     - test_branch, test_vref_shift and test_pin rows (testmode bench walks every ordered pair of selections from a live core)
   * - 7
     - Three corners miss the worst cases: the core current spans about 0.2 times (fs, cold) to 6 times (sf, hot) its typical value.
     - serious
     - Five corners: tt, slow_cold, fast_hot, fs_cold and sf_hot. The remaining crossings are run once outside CI.
     - every row at five corners; ``make crossings``, recorded in ``doc/crossings.md``
   * - 8
     - With K1 = 4 and VE near 0.6 V the core draws 41 to 56 nA against a 30 nA share of the budget.
     - minor
     - Unit current near 1 nA, so (K1 + K2 + 4)·I ≤ 30 nA and the total stays under 40 nA.
     - supply_current row (current bench)
   * - 9
     - Budgets taken at the mean VREF exceed the line and tc limits at the lowest VREF (about 0.42 V).
     - minor
     - Line and tc budgets are held at 70 % of the limit at the lowest VREF.
     - line and tc rows at five corners
   * - 10
     - The NMOS device that feeds the PMOS mirror diode sees the whole supply step, and its channel-length modulation shifts every ratio by 0.4 to 0.9 mV.
     - minor
     - That device is cascoded.
     - line row (slow_cold among the five corners)
   * - 11
     - 400 per-temperature decks would spend 80 CPU-minutes loading the kit's library.
     - minor
     - tc and each mismatch sample sweep temperature in one ngspice run.
     - CI wall time recorded in the README
   * - 12
     - A decoder that drives every output to its off level in normal mode opens the VREF switch too, so bufin floats for hours. Junction leakage takes it toward a rail, and when test mode opens on VREF about 52 fC (35 fF × 1.5 V) lands on VREF, some 50 mV on 1 pF. A short transient does not show it, because 1 pA moves bufin by only about 30 mV per ms.
     - serious
     - sel_vref = NOT (sel_ve OR sel_vg1), so it is asserted whenever test_en is low and bufin follows VREF in normal mode.
     - bufin_normal row (function bench); the SystemVerilog logic bench must check the same level (*not built*)
   * - 13
     - No row judges the 1:1 copy on itest. A copy of half the unit width, or a cascode and switch that collapse at slow_cold with itest near vdd − 0.4 V, would leave every other row passing.
     - serious
     - The copy is a cascoded unit output, and a row holds it against the core unit current at both ends of its compliance.
     - itest_copy row at every corner (itest bench, itest at 0 V and at vdd − 0.4 V)

The first whole circuit was then read again (cells, benches, pending list, design notes) and short decks were run on its schematic at gmin = 1e-15: VREF held by a source from 0.3 V to the supply, a 3 pC charge kick into VREF, and a fresh start-up at 0, 10 … 70 °C at 1.8 V that read every core node. The rows from 23 on came up while the reference was drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - A second state with VREF high that the start-up cannot see. With VREF held between 0.65 and 1.7 V the circuit pulls back only 1.1 to 1.5 unit currents at tt. M3 is off there, x follows VREF, and the chain sinks 8 units against the 7 of the VREF source, so one unit of mismatch or leakage makes the state stable. A 3 pC kick into VREF took 12 ms to recover at tt.
     - serious
     - The start-up watches the chain as well as the core current. A replica of x beside the core compares with x, and while the chain sits high it pulls VREF, g4 and g6 down through paths limited to a few unit currents, which are off in normal operation.
     - restore row (least restoring current outside ±50 mV, every corner) and kick row (error 1 ms after 3 pC, every corner); mismatch bench fails a sample in any state but the live one
   * - 15
     - The temperature coefficient at ss, ff and sf is a first-order slope, not a device leaving saturation. The lvt pairs are not deep enough in weak inversion at the fast-NMOS corners, so their PTAT slope falls to 73 to 85 % of the ideal k/q·ln(ratio).
     - serious
     - Each lvt pair's n-well is held by a servo that raises it until the upper device has about six thermal voltages of VSG, and otherwise leaves it at the pair's source. M4 and M5 are four units each.
     - tc row at five corners; per-corner slope table in the core design note (``make slopes``)
   * - 16
     - At fs M4 leaves saturation from 20 °C up (VSG4 from 75 mV to 15 mV), and at 70 °C the chain sits in the state of row 14 with the start-up firing. The lvt VSG moves about 0.3 V between fs hot and sf cold at a fixed size, more than the window of the upper devices.
     - serious
     - The well servo of row 15 keeps VSG of M4 and M6 near six thermal voltages at every process and temperature, so the window no longer depends on the lvt corner.
     - tc and headroom rows at five corners
   * - 17
     - The start-up fires in normal operation at fs between 50 and 60 °C, and at sf_hot it releases before the core has started. Its reference is lvt leakage, which follows the PMOS corner while the core follows the NMOS one.
     - serious
     - The start-up's reference is NMOS leakage mirrored onto ``fire``, so it follows the NMOS corner and temperature of the sense device. A lag detector boosts the mirror gate while the sink current runs ahead of it after a dip.
     - startup row and startup_cases rows (ramp 10 ms, dip, steps) at five corners; tc bench checks the release at every temperature; planted fault fault_startup
   * - 18
     - The test buffer's random offset is 10.8 mV (1σ) against the 5 mV limit on the test pin, which the corner rows cannot show.
     - serious
     - Input pair and load mirrors sized for offset by area. The offset bench then gave 1.18 mV (1σ) and a worst case of 2.42 mV over 50 samples at tt.
     - test_pin_mismatch row (offset bench, 50 samples at tt)
   * - 19
     - test_en and test_sel have no on-chip pull-down, so an open pin in the always-on domain can float high and enable the buffer.
     - serious
     - A weak pull-down cell (nestar_pulldown, 0.5/20 µm) on each test pin. It draws nothing while the pin is low.
     - open_pins_current, open_pins_level and open_pins_atest rows (open_pins bench, every corner)
   * - 20
     - The reference loop settles with a time constant of 0.3 to 1 ms at slow_cold and fs_cold, which left VREF 0.77 mV off 1 ms after entering test mode at fs_cold.
     - minor
     - The buffer no longer takes its bias from the reference and its input kick was reduced, so entering test mode disturbs VREF by at most 0.34 mV (fs_cold). The loop itself is still slower than the 150 µs budget.
     - test_vref_shift row at five corners; the settling budget stays in ``signoff/pending``
   * - 21
     - The n-wells of the lvt pairs and the deep n-well of M2 and M3 have no junction in the schematic, so their leakage at 70 °C is unchecked.
     - minor
     - The deep n-wells are tied to ve, and make layout lists every well's drawn area and perimeter. The kit's subcircuit diodes of the deep n-well junctions, in a cell beside nestar_ref, slowed every transient more than 30 times and were taken out; the leakage stays open with a hand estimate of 24 to 97 pA at 70 °C.
     - ``dnw_junction`` in ``signoff/pending``; design notes, section Extraction and junctions
   * - 22
     - The core and mirror netlists were typed out by a Tcl netlist writer, while the style is a hand-written subcircuit against which a drawn cell is checked.
     - minor
     - Hand-written netlists, one matched unit an instance, and the writer removed.
     - LVS of nestar_ref (signoff/ref.toml)
   * - 23
     - The deep n-well of M2 and M3 tied to vdd couples the supply into vg1 through about 320 fF of junction. The extracted reference lost about 9 dB of supply rejection at 1.4 V against the schematic.
     - serious
     - The deep n-well is tied to ve, which follows the core rather than the supply.
     - psrr row at five corners, extracted (ripple bench)
   * - 24
     - Ideal wire loads on pgate and pcas in the mirror netlist stopped LVS before it compared, and probes of nets and devices inside the children of nestar_ref do not survive a flat extraction.
     - minor
     - Wire loads come from the extraction alone. The benches read nets of nestar_ref and its ports only, and the unit current from a copy of the M1 unit in the bench.
     - LVS of nestar_ref; every row simulated on the extracted reference
   * - 25
     - The well servo lifted the wells only after the start-up released, and the rising wells dragged g4 and g6 up through the lvt gate capacitance. At slow_cold VREF was 9.8 % high at 1.5 ms after the ramp, line and PSRR made no figure, and entering test mode moved VREF by 5.16 mV.
     - serious
     - The servo runs while the start-up fires, so the wells climb with the chain. Its sense copy is 4/1 µm and its floor device a quarter of M4.
     - startup row, with VREF read over the whole waveform; line, psrr and test_vref_shift rows at slow_cold
   * - 26
     - At fs_cold the wells still need about 0.3 V after release at one unit current net, and a faster servo rings into the high state, because a rising well first pushes VSG of M4 the wrong way through the gate coupling. VREF peaks 5.3 % high at 2 ms after the ramp, and PSRR, tc and the test-mode shift make no figure or miss there.
     - serious
     - None yet. Ten variants of the servo and the start-up are recorded in the design notes; a different well target per process or a well sense that does not couple into the gate lines is left.
     - psrr, tc, test_vref_shift and settling rows, pending at fs_cold
   * - 27
     - The loop-gain bench took an AC sweep around its own operating point, which on the extracted reference was another DC solution at tt, slow_cold and fs_cold, so the stability row was refused there.
     - serious
     - Fifteen 1 mV tones from 2 to 100 kHz are injected in series at inn on a live transient, and T = −v(atest)/v(inn) is read at each tone by correlation. At fast_hot and sf_hot it agrees with the AC sweep within 0.1°.
     - buffer_stability row at five corners (buffer_loop bench)
   * - 28
     - A decoder of standard cells has no delayed rise of sel_ve and sel_vg1 and no late fall of buf_en, so a change between VE and VG1 and the exit from test mode lose their break-before-make.
     - serious
     - The slow-rise stages move into the mux requests and a slow-fall stage into the buffer enable. The testmode bench enters and leaves test mode with VE selected.
     - testmode bench (test_pin, test_vref_shift, test_branch, test_exit_shift); logic bench in Icarus
   * - 29
     - Leaving test mode dips VREF by 3.1 mV at 0.2 ms and leaves it 0.9 mV low 1 ms later at tt. When the itest switch opens, icopy rises to vdd and the copy's gate charge lifts pgate by 3.4 mV.
     - moderate
     - None kept. Steering the copy to vss while the switch is open halved the peak but left 0.82 mV at 1 ms for one more unit current; cutting the buffer pair earlier changed nothing.
     - test_exit_shift row, pending
   * - 30
     - The restoring current 50 mV above VREF rests on the high detector, which does not fire there extracted (x 54 mV above xrep at tt), so only 0.9 units return.
     - moderate
     - None kept. A detector ratio of 3 met the row at tt, fast_hot and sf_hot but fired on the cold start-up overshoot.
     - restore row, pending
   * - 31
     - The line bench held each supply level for 4 ms, and at slow_cold and fs_cold VREF still moved at the end of each level, so no figure was made.
     - minor
     - The first level waits 20 ms and each later one 10 ms.
     - line row at five corners
   * - 32
     - The model's pair terms are fitted from block runs, so a ratio slip that leaves the core live is absorbed: with one M7 unit too many the agreement stayed at 0.054 mV at tt (schematic scratch copy).
     - minor
     - The model bench prints each pair's fitted excess over its design ratio, which such a slip moves (0.468 to 0.138 thermal voltages). A slip that takes the core out of its live state (an eighth VREF-source unit) fails the agreement row.
     - fault_model; pair excess figures of the model bench
   * - 33
     - A fast ramp to 1.95 V at 0 °C throws the chain high, and rail-to-rail detector outputs hold the pull 0.4 ms too long (25 % error).
     - serious
     - Current-mode detector outputs, and an x sense that ends the kick.
     - startup_high_cold row
   * - 34
     - pgate keeps 37 fF to the substrate under its vdd planes, since Magic gives a bare edge's field to the substrate. psrr at tt, 1.4 V, 0 °C is −43.7 dB.
     - serious
     - vdd beside pgate on its own layer.
     - psrr_typical_cold row
   * - 35
     - The model ships placeholder parameters, 39 mV off the circuit, while the agreement row judges each run's own fit.
     - serious
     - The bench writes each corner's fit, make model_fit ships the five sets, and the row judges the shipped set.
     - model_agreement row
