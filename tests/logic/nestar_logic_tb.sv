// Self-checking testbench of the NESTAR decoder inside the model: selections, test-mode entry and exit, unknown pins.
`timescale 1ns / 1ps

module nestar_logic_tb;

    // ROUND PARAMETERS
    localparam real SUPPLY_V = 1.8;
    localparam real STARTUP_NS = 1.0e6;
    localparam real MUX_NS = 1000.0;
    localparam real TAU_NS = 5000.0;
    localparam real SETTLE_NS = MUX_NS + 20.0 * TAU_NS;

    real vdd_v = 0.0;
    real temp_c = 27.0;
    real test_en_v = 0.0;
    real test_sel1_v = 0.0;
    real test_sel0_v = 0.0;
    real vref_v, ve_v, vg1_v, atest_v, itest_a;
    logic vref_valid, atest_driven, sel_vref, sel_ve, sel_vg1, copy_en, buf_en;

    nestar #(
        .STARTUP_DELAY_NS(STARTUP_NS), .MUX_DELAY_NS(MUX_NS), .BUFFER_TAU_NS(TAU_NS)
    ) dut (
        .vdd_v(vdd_v), .temp_c(temp_c),
        .test_en_v(test_en_v), .test_sel1_v(test_sel1_v), .test_sel0_v(test_sel0_v),
        .vref_v(vref_v), .vref_valid(vref_valid), .ve_v(ve_v), .vg1_v(vg1_v),
        .atest_v(atest_v), .atest_driven(atest_driven), .itest_a(itest_a),
        .sel_vref(sel_vref), .sel_ve(sel_ve), .sel_vg1(sel_vg1), .copy_en(copy_en), .buf_en(buf_en)
    );

    integer checks = 0;
    integer failures = 0;

    task automatic check(input string name, input logic condition);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s at %0t ns: sel_vref=%b sel_ve=%b sel_vg1=%b copy_en=%b buf_en=%b atest_driven=%b atest=%f itest=%e",
                name, $realtime, sel_vref, sel_ve, sel_vg1, copy_en, buf_en, atest_driven, atest_v, itest_a);
        end
    endtask

    function automatic logic unknown(input real value);
        return value != value;
    endfunction

    function automatic real pin(input logic level);
        if (level === 1'b1) return SUPPLY_V;
        if (level === 1'b0) return 0.0;
        return 0.5 * SUPPLY_V;
    endfunction

    function automatic real node(input integer code);
        if (code == 1) return ve_v;
        if (code == 2) return vg1_v;
        return vref_v;
    endfunction

    // NORMAL-MODE MONITOR
    // Whenever test_en reads low, sel_vref must be high and the test path off,
    // whatever test_sel shows. Checked after every change of a pin or an output.
    always @(test_en_v or test_sel1_v or test_sel0_v or sel_vref or sel_ve or sel_vg1 or copy_en or buf_en) begin
        #0.001;
        if (vdd_v > 0.0 && test_en_v <= 0.3 * vdd_v) begin
            check("monitor: sel_vref high in normal mode", sel_vref === 1'b1);
            check("monitor: test path off in normal mode",
                sel_ve === 1'b0 && sel_vg1 === 1'b0 && copy_en === 1'b0 && buf_en === 1'b0);
        end
    end

    task automatic select(input integer code);
        test_sel1_v = pin(code[1]);
        test_sel0_v = pin(code[0]);
    endtask

    task automatic check_normal(input string name);
        check({name, ": sel_vref high"}, sel_vref === 1'b1);
        check({name, ": sel_ve and sel_vg1 low"}, sel_ve === 1'b0 && sel_vg1 === 1'b0);
        check({name, ": copy and buffer off"}, copy_en === 1'b0 && buf_en === 1'b0);
        check({name, ": atest high impedance"}, atest_driven === 1'b0 && unknown(atest_v));
        check({name, ": no itest"}, itest_a == 0.0);
    endtask

    task automatic check_decode(input string name, input integer code);
        check({name, ": one-hot decode"},
            sel_ve === (code == 1) && sel_vg1 === (code == 2) && sel_vref === (code == 0 || code == 3));
        check({name, ": sel_vref is not sel_ve or sel_vg1"}, sel_vref === ~(sel_ve | sel_vg1));
        check({name, ": copy and buffer on"}, copy_en === 1'b1 && buf_en === 1'b1 && atest_driven === 1'b1);
        check({name, ": itest is the unit current"}, itest_a > 0.0 && $abs(itest_a - dut.unit_a) < 1e-18);
    endtask

    task automatic check_settled(input string name, input integer code);
        check({name, ": atest on the selected node"},
            !unknown(atest_v) && !unknown(node(code)) && $abs(atest_v - node(code)) < 1e-6);
    endtask

    integer from, to, code;
    real held_v;

    initial begin
        // POWER-UP, PINS LOW
        #1000 vdd_v = SUPPLY_V;
        #(0.5 * STARTUP_NS);
        check("start-up: VREF not valid yet", vref_valid === 1'b0 && unknown(vref_v));
        check_normal("start-up");
        #(0.5 * STARTUP_NS + 1000.0);
        check("start-up: VREF valid", vref_valid === 1'b1 && !unknown(vref_v) && vref_v > 0.3 && vref_v < 0.7);
        check_normal("after start-up");

        // NORMAL MODE, EVERY CODE AND UNKNOWN SELECTIONS
        for (code = 0; code < 4; code = code + 1) begin
            select(code);
            #1000 check_normal($sformatf("normal mode, code %0d", code));
        end
        test_sel1_v = 0.5 * SUPPLY_V;
        test_sel0_v = 0.0;
        #1000 check_normal("normal mode, test_sel1 between thresholds");
        test_sel1_v = 0.0;
        test_sel0_v = $bitstoreal(64'h7FF8000000000000);
        #1000 check_normal("normal mode, test_sel0 unknown");
        test_sel1_v = $bitstoreal(64'h7FF8000000000000);
        #1000 check_normal("normal mode, both selects unknown");

        // ENTRY AND EXIT WITH EACH CODE
        for (code = 0; code < 4; code = code + 1) begin
            select(code);
            #1000 test_en_v = SUPPLY_V;
            #10 check_decode($sformatf("entry with code %0d", code), code);
            #(SETTLE_NS) check_settled($sformatf("entry with code %0d", code), code);
            test_en_v = 0.0;
            #10 check_normal($sformatf("exit from code %0d", code));
        end

        // EVERY SELECTION CHANGE IN TEST MODE
        // Break before make: the pin holds the old node for the mux delay.
        for (from = 0; from < 4; from = from + 1) begin
            for (to = 0; to < 4; to = to + 1) begin
                if (from != to) begin
                    select(from);
                    #1000 test_en_v = SUPPLY_V;
                    #(SETTLE_NS) check_settled($sformatf("code %0d before change to %0d", from, to), from);
                    held_v = atest_v;
                    select(to);
                    #10 check_decode($sformatf("change %0d to %0d", from, to), to);
                    check($sformatf("change %0d to %0d: pin held during the mux delay", from, to),
                        $abs(atest_v - held_v) < 1e-9);
                    #(SETTLE_NS) check_settled($sformatf("change %0d to %0d", from, to), to);
                    test_en_v = 0.0;
                    #10 check_normal($sformatf("exit after change %0d to %0d", from, to));
                end
            end
        end

        // UNKNOWN PINS IN TEST MODE
        select(1);
        test_en_v = SUPPLY_V;
        #(SETTLE_NS);
        test_sel0_v = 0.5 * SUPPLY_V;
        #10 check("test mode, test_sel0 between thresholds: selection unknown", sel_ve === 1'bx && sel_vref === 1'bx);
        check("test mode, test_sel0 between thresholds: atest unknown", unknown(atest_v));
        select(2);
        #(SETTLE_NS) check_settled("test mode, known again", 2);
        test_en_v = 0.5 * SUPPLY_V;
        #10 check("test_en between thresholds: enables unknown", copy_en === 1'bx && buf_en === 1'bx && atest_driven === 1'bx);
        check("test_en between thresholds: atest and itest unknown", unknown(atest_v) && unknown(itest_a));
        test_en_v = 0.0;
        #10 check_normal("test_en low again");

        // SUPPLY DIP
        vdd_v = 1.0;
        #10 check("dip: VREF not valid", vref_valid === 1'b0 && unknown(vref_v));
        vdd_v = SUPPLY_V;
        #(0.5 * STARTUP_NS) check("dip: VREF not valid before the delay", vref_valid === 1'b0);
        #(0.5 * STARTUP_NS + 1000.0) check("dip: VREF valid again", vref_valid === 1'b1 && !unknown(vref_v));

        $display("logic checks %0d", checks);
        $display("logic failures %0d", failures);
        $finish;
    end

endmodule
