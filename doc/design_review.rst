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
     - startup row (five corners); startup_ramp_10ms, startup_dip, startup_step_down and startup_step_up rows (startup_cases bench)
   * - 5
     - A bench can pass on a dead core: two zeros compare equal, 1 nA meets the current limit, and an operating point with no current reads −46 dB of supply rejection.
     - serious
     - Every bench starts from a supply ramp and prints a failing figure unless the supply current is at least 20 % of its typical value, the start-up has released and VREF is between 350 and 650 mV. Benches that sweep in DC or AC check that the sweep agrees with the live transient.
     - bench/figures.tcl and its tests; a planted fault that disables the start-up (*not built*)
   * - 6
     - Entering test mode or changing selection dumps charge on the core. bufin held at a rail and switched onto VE pulls VE down by about 0.36 V, going from VE to VG1 briefly closes two switches, and switching ibias at its gate pulls the mirror line down.
     - serious
     - bufin stays on VREF in normal mode, 1 pF MIM on VE and on VG1, break before make on every selection change, ibias switched at its drain.
     - test_branch, test_vref_shift and test_pin rows (testmode bench walks every ordered pair of selections from a live core)
   * - 7
     - Three corners miss the worst cases: the core current spans about 0.2 times (fs, cold) to 6 times (sf, hot) its typical value.
     - serious
     - Five corners: tt, slow_cold, fast_hot, fs_cold and sf_hot. The remaining crossings are run once outside CI.
     - every row at five corners; ``make crossings`` (*not built*)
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
