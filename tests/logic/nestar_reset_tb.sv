// Reset test of the NESTAR model: with the test pins pulled low, no output is unknown after power-up.
`timescale 1ns / 1ps

module nestar_reset_tb;

    localparam real SUPPLY_V = 1.4;
    localparam real STARTUP_NS = 1.0e6;

    real vdd_v = 0.0;
    real temp_c = 0.0;
    real test_en_v = 0.0;
    real test_sel1_v = 0.0;
    real test_sel0_v = 0.0;
    real vref_v, ve_v, vg1_v, atest_v, itest_a;
    logic vref_valid, atest_driven, sel_vref, sel_ve, sel_vg1, copy_en, buf_en;

    nestar #(.STARTUP_DELAY_NS(STARTUP_NS)) dut (
        .vdd_v(vdd_v), .temp_c(temp_c),
        .test_en_v(test_en_v), .test_sel1_v(test_sel1_v), .test_sel0_v(test_sel0_v),
        .vref_v(vref_v), .vref_valid(vref_valid), .ve_v(ve_v), .vg1_v(vg1_v),
        .atest_v(atest_v), .atest_driven(atest_driven), .itest_a(itest_a),
        .sel_vref(sel_vref), .sel_ve(sel_ve), .sel_vg1(sel_vg1), .copy_en(copy_en), .buf_en(buf_en)
    );

    integer unknowns = 0;
    integer samples = 0;

    task automatic count(input string name, input logic is_unknown);
        samples = samples + 1;
        if (is_unknown) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN %s at %0t ns", name, $realtime);
        end
    endtask

    // Logic outputs must be known from the first supply step. VREF, VE and VG1 are
    // judged only once vref_valid is high, since they are unknown by design before;
    // atest is high impedance in normal mode, which atest_driven shows.
    task automatic sample(input logic analog);
        count("sel_vref", sel_vref === 1'bx || sel_vref === 1'bz);
        count("sel_ve", sel_ve === 1'bx || sel_ve === 1'bz);
        count("sel_vg1", sel_vg1 === 1'bx || sel_vg1 === 1'bz);
        count("copy_en", copy_en === 1'bx || copy_en === 1'bz);
        count("buf_en", buf_en === 1'bx || buf_en === 1'bz);
        count("atest_driven", atest_driven === 1'bx || atest_driven === 1'bz);
        count("vref_valid", vref_valid === 1'bx || vref_valid === 1'bz);
        count("itest", itest_a != itest_a);
        if (analog) begin
            count("vref_valid high", vref_valid !== 1'b1);
            count("vref", vref_v != vref_v);
            count("ve", ve_v != ve_v);
            count("vg1", vg1_v != vg1_v);
        end
    endtask

    integer step;

    initial begin
        #10 sample(1'b0);

        // 100 us supply ramp
        for (step = 1; step <= 100; step = step + 1) begin
            vdd_v = SUPPLY_V * step / 100.0;
            #1000 sample(1'b0);
        end
        #(STARTUP_NS) sample(1'b1);
        #(STARTUP_NS) sample(1'b1);

        $display("reset samples %0d", samples);
        $display("reset unknown_outputs %0d", unknowns);
        $finish;
    end

endmodule
