// Timed real-number model of the NESTAR reference, its test mux, test buffer and itest copy.
`timescale 1ns / 1ps
`include "nestar_fit.svh"

module nestar #(
    // DESIGN VALUES OF THE CORE EQUATIONS
    parameter real K1 = 16.0,                 // emitter current of Q1 over the unit current
    parameter real K2 = 6.0,                  // M2 and M5 currents over the unit current
    parameter real S2_OVER_S1 = 4.444444,     // M2 over the six M1 units
    parameter real S3_OVER_S2 = 45.0,         // M3 over M2
    parameter real S4_OVER_S5 = 1.0,          // M4 over M5
    parameter real S6_OVER_S7 = 0.666667,     // M6 over M7
    parameter real PNP_M = 1.044,             // emission coefficient of Q1
    parameter real PIN_LOW_SHARE = 0.3,       // highest low level of a test pin, share of vdd
    parameter real PIN_HIGH_SHARE = 0.7,      // lowest high level of a test pin, share of vdd
    parameter real VDD_MIN_V = 1.33,          // supply above which the start-up delay runs
    parameter real LEAK_TEMP_C = 70.0,        // temperature where the leakage terms are taken
    parameter real LEAK_SCALE_C = 10.0,       // e-fold of junction and off-state leakage

    // FITTED FROM BLOCK RUNS
    // Defaults are the tt set of nestar_fit.svh, and `NESTAR_FIT_<CORNER> selects another.
    parameter real TEMP_REF_C = `NESTAR_TT_TEMP_REF_C,             // temperature of the reference values
    parameter real VDD_REF_V = `NESTAR_TT_VDD_REF_V,               // supply of the temperature fit
    parameter real LN_UNIT_REF = `NESTAR_TT_LN_UNIT_REF,           // ln of the unit current (A) at TEMP_REF_C
    parameter real UNIT_SLOPE_PER_C = `NESTAR_TT_UNIT_SLOPE_PER_C, // d ln(I) / dT
    parameter real UNIT_CURVE_PER_C2 = `NESTAR_TT_UNIT_CURVE_PER_C2, // d2 ln(I) / dT2, halved
    parameter real UNIT_LEAK = `NESTAR_TT_UNIT_LEAK,               // ln(I) added by leakage at LEAK_TEMP_C
    parameter real LN_IS_REF = `NESTAR_TT_LN_IS_REF,               // ln of the PNP saturation current (A) at TEMP_REF_C
    parameter real PNP_XTI = `NESTAR_TT_PNP_XTI,                   // temperature exponent of the saturation current, no unit
    parameter real PNP_EG_V = `NESTAR_TT_PNP_EG_V,                 // band gap of the saturation current
    parameter real DIV_OFFSET_V = `NESTAR_TT_DIV_OFFSET_V,         // threshold difference of M2 over M1
    parameter real DIV_N = `NESTAR_TT_DIV_N,                       // slope factor of the divider term
    parameter real DIV_CURVE_V_PER_C2 = `NESTAR_TT_DIV_CURVE_V_PER_C2, // square term of 2 VG1 - VE
    parameter real DIV_LEAK_V = `NESTAR_TT_DIV_LEAK_V,             // 2 VG1 - VE added by leakage at LEAK_TEMP_C
    parameter real PAIR1_OFFSET_V = `NESTAR_TT_PAIR1_OFFSET_V,     // NMOS pair, voltage offset from its ideal
    parameter real PAIR1_EXCESS = `NESTAR_TT_PAIR1_EXCESS,         // NMOS pair, excess over its ideal, thermal voltages
    parameter real PAIR1_CURVE_V_PER_C2 = `NESTAR_TT_PAIR1_CURVE_V_PER_C2, // NMOS pair, square term
    parameter real PAIR1_LEAK_V = `NESTAR_TT_PAIR1_LEAK_V,         // NMOS pair, added by leakage at LEAK_TEMP_C
    parameter real PAIR2_OFFSET_V = `NESTAR_TT_PAIR2_OFFSET_V,     // M4/M5 pair, as the NMOS pair
    parameter real PAIR2_EXCESS = `NESTAR_TT_PAIR2_EXCESS,         // thermal voltages
    parameter real PAIR2_CURVE_V_PER_C2 = `NESTAR_TT_PAIR2_CURVE_V_PER_C2,
    parameter real PAIR2_LEAK_V = `NESTAR_TT_PAIR2_LEAK_V,
    parameter real PAIR3_OFFSET_V = `NESTAR_TT_PAIR3_OFFSET_V,     // M6/M7 pair, as the NMOS pair
    parameter real PAIR3_EXCESS = `NESTAR_TT_PAIR3_EXCESS,         // thermal voltages
    parameter real PAIR3_CURVE_V_PER_C2 = `NESTAR_TT_PAIR3_CURVE_V_PER_C2,
    parameter real PAIR3_LEAK_V = `NESTAR_TT_PAIR3_LEAK_V,
    parameter real LINE_V_PER_V = `NESTAR_TT_LINE_V_PER_V,         // VREF against the supply
    parameter real STARTUP_DELAY_NS = `NESTAR_TT_STARTUP_DELAY_NS, // vdd above VDD_MIN_V to VREF within 1 %
    parameter real MUX_DELAY_NS = `NESTAR_TT_MUX_DELAY_NS,         // selection change to the start of the atest edge
    parameter real BUFFER_TAU_NS = `NESTAR_TT_BUFFER_TAU_NS        // time constant of the atest settling
) (
    input  real  vdd_v,
    input  real  temp_c,
    input  real  test_en_v,
    input  real  test_sel1_v,
    input  real  test_sel0_v,
    output real  vref_v,         // NaN until valid
    output logic vref_valid,
    output real  ve_v,
    output real  vg1_v,
    output real  atest_v,        // NaN while high impedance or unknown
    output logic atest_driven,   // 0 is high impedance
    output real  itest_a,        // NaN while unknown
    output logic sel_vref,
    output logic sel_ve,
    output logic sel_vg1,
    output logic copy_en,
    output logic buf_en
);

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real KELVIN = 273.15;

    // NaN stands for an unknown or undriven analog value
    function automatic real unknown();
        return $bitstoreal(64'h7FF8000000000000);
    endfunction

    // PIN LEVELS
    function automatic logic level(input real pin_v, input real supply_v);
        if (pin_v != pin_v || supply_v != supply_v) return 1'bx;
        if (pin_v <= PIN_LOW_SHARE * supply_v) return 1'b0;
        if (pin_v >= PIN_HIGH_SHARE * supply_v) return 1'b1;
        return 1'bx;
    endfunction

    logic test_en, test_sel1, test_sel0;
    assign test_en = level(test_en_v, vdd_v);
    assign test_sel1 = level(test_sel1_v, vdd_v);
    assign test_sel0 = level(test_sel0_v, vdd_v);

    // DECODER
    nestar_logic decoder (
        .test_en(test_en), .test_sel1(test_sel1), .test_sel0(test_sel0),
        .sel_vref(sel_vref), .sel_ve(sel_ve), .sel_vg1(sel_vg1),
        .copy_en(copy_en), .buf_en(buf_en)
    );

    // CORE EQUATIONS
    // Each part carries, beside its thermal-voltage terms, a square term in the
    // temperature and a leakage term that only counts near the hot end.
    real phi_t, delta_c, square, leak, unit_a, ln_is, ve, vg1, pair1_v, pair2_v, pair3_v, vref;
    assign phi_t = BOLTZMANN_OVER_Q * (temp_c + KELVIN);
    assign delta_c = temp_c - TEMP_REF_C;
    assign square = delta_c * delta_c;
    assign leak = $exp((temp_c - LEAK_TEMP_C) / LEAK_SCALE_C);
    assign unit_a = $exp(LN_UNIT_REF + UNIT_SLOPE_PER_C * delta_c + UNIT_CURVE_PER_C2 * square + UNIT_LEAK * leak);
    assign ln_is = LN_IS_REF + PNP_XTI * $ln((temp_c + KELVIN) / (TEMP_REF_C + KELVIN))
        - PNP_EG_V / (PNP_M * BOLTZMANN_OVER_Q) * (1.0 / (temp_c + KELVIN) - 1.0 / (TEMP_REF_C + KELVIN));
    assign ve = PNP_M * phi_t * ($ln(K1 * unit_a) - ln_is);
    assign vg1 = 0.5 * (ve - DIV_OFFSET_V
        + DIV_N * phi_t * $ln(S2_OVER_S1 * (1.0 - 1.0 / (K2 * S3_OVER_S2 + 1.0)))
        + DIV_CURVE_V_PER_C2 * square + DIV_LEAK_V * leak);
    assign pair1_v = phi_t * ($ln(K2 * S3_OVER_S2 + 1.0) + PAIR1_EXCESS) + PAIR1_OFFSET_V
        + PAIR1_CURVE_V_PER_C2 * square + PAIR1_LEAK_V * leak;
    assign pair2_v = phi_t * ($ln(K2 * S4_OVER_S5 + 1.0) + PAIR2_EXCESS) + PAIR2_OFFSET_V
        + PAIR2_CURVE_V_PER_C2 * square + PAIR2_LEAK_V * leak;
    assign pair3_v = phi_t * ($ln((K2 + 1.0) * S6_OVER_S7 + 1.0) + PAIR3_EXCESS) + PAIR3_OFFSET_V
        + PAIR3_CURVE_V_PER_C2 * square + PAIR3_LEAK_V * leak;
    assign vref = vg1 + pair1_v + pair2_v + pair3_v + LINE_V_PER_V * (vdd_v - VDD_REF_V);

    // START-UP
    // Every rise of the supply through VDD_MIN_V restarts the delay, and only the
    // wait of the latest rise may set ready.
    logic powered;
    logic ready = 1'b0;
    realtime powered_at_ns = 0.0;
    assign powered = (vdd_v == vdd_v) && (vdd_v >= VDD_MIN_V);

    always @(powered) begin
        ready = 1'b0;
        if (powered) begin
            powered_at_ns = $realtime;
            fork
                begin
                    #(STARTUP_DELAY_NS);
                    if (powered && $realtime - powered_at_ns >= STARTUP_DELAY_NS - 1e-3) ready = 1'b1;
                end
            join_none
        end
    end

    assign vref_valid = ready;
    assign vref_v = ready ? vref : unknown();
    assign ve_v = ready ? ve : unknown();
    assign vg1_v = ready ? vg1 : unknown();

    // TEST MUX AND BUFFER
    real target_v;
    assign target_v = (!ready || sel_vref === 1'bx || sel_ve === 1'bx || sel_vg1 === 1'bx) ? unknown()
        : sel_ve ? ve : sel_vg1 ? vg1 : vref;

    assign atest_driven = buf_en;

    // After a change of the selected node the pin holds its value for MUX_DELAY_NS
    // (break before make), then settles on the node exponentially. A released pin
    // starts again from vss, where the tester's load holds it.
    real settle_from_v = 0.0;
    real settle_to_v = 0.0;
    realtime changed_at_ns = 0.0;
    initial atest_v = unknown();

    always @(target_v or buf_en) begin
        if (buf_en !== 1'b1 || target_v != target_v) begin
            atest_v = unknown();
            settle_to_v = unknown();
        end else begin
            if (atest_v != atest_v) atest_v = 0.0;
            settle_from_v = atest_v;
            settle_to_v = target_v;
            changed_at_ns = $realtime;
        end
    end

    // Stepped at a tenth of the time constant, and idle once within 0.1 uV
    always begin
        wait (settle_to_v == settle_to_v && $abs(atest_v - settle_to_v) > 1e-7);
        while (settle_to_v == settle_to_v && $abs(atest_v - settle_to_v) > 1e-7) begin
            #(BUFFER_TAU_NS / 10.0);
            if (settle_to_v == settle_to_v && $realtime - changed_at_ns > MUX_DELAY_NS)
                atest_v = settle_to_v + (settle_from_v - settle_to_v)
                    * $exp(-($realtime - changed_at_ns - MUX_DELAY_NS) / BUFFER_TAU_NS);
            else if (settle_to_v == settle_to_v)
                atest_v = settle_from_v;
        end
    end

    // CORE CURRENT COPY
    assign itest_a = (copy_en === 1'b0) ? 0.0 : (copy_en === 1'b1 && ready) ? unit_a : unknown();

endmodule
