// Temperature sweep of the NESTAR model at one supply, with the parameters of the model bench.
`timescale 1ns / 1ps
`include "nestar_fit.svh"

module model_tb;

    real vdd_v = 0.0;
    real temp_c = 27.0;
    real test_en_v = 0.0;
    real test_sel1_v = 0.0;
    real test_sel0_v = 0.0;
    real vref_v, ve_v, vg1_v, atest_v, itest_a;
    logic vref_valid, atest_driven, sel_vref, sel_ve, sel_vg1, copy_en, buf_en;

    nestar #(
`include "model_params.svh"
    ) dut (
        .vdd_v(vdd_v), .temp_c(temp_c),
        .test_en_v(test_en_v), .test_sel1_v(test_sel1_v), .test_sel0_v(test_sel0_v),
        .vref_v(vref_v), .vref_valid(vref_valid), .ve_v(ve_v), .vg1_v(vg1_v),
        .atest_v(atest_v), .atest_driven(atest_driven), .itest_a(itest_a),
        .sel_vref(sel_vref), .sel_ve(sel_ve), .sel_vg1(sel_vg1), .copy_en(copy_en), .buf_en(buf_en)
    );

    string folder;
    integer file, count;
    real value, supply_v;

    initial begin
        if (!$value$plusargs("folder=%s", folder)) $fatal(1, "no +folder");

        // SUPPLY
        file = $fopen({folder, "/model_vdd.txt"}, "r");
        if (file == 0) $fatal(1, "missing model_vdd.txt");
        if ($fscanf(file, "%f", supply_v) != 1) $fatal(1, "garbled model_vdd.txt");
        $fclose(file);
        #1000 vdd_v = supply_v;
        #(dut.STARTUP_DELAY_NS + 1000.0);
        if (vref_valid !== 1'b1) $fatal(1, "VREF not valid after the start-up delay");

        // TEMPERATURES
        file = $fopen({folder, "/model_temps.txt"}, "r");
        if (file == 0) $fatal(1, "missing model_temps.txt");
        $display("model sweep");
        while (!$feof(file)) begin
            count = $fscanf(file, "%f", value);
            if (count == 1) begin
                temp_c = value;
                #1000;
                $display("%.4f %.9f", temp_c, vref_v);
            end
        end
        $fclose(file);
        $display("model done");
        $finish;
    end

endmodule
