// Test decoder of NESTAR: one selection for the test pin, qualified by test_en.
module nestar_logic (
    input  logic test_en,
    input  logic test_sel1,
    input  logic test_sel0,
    output logic sel_vref,
    output logic sel_ve,
    output logic sel_vg1,
    output logic copy_en,
    output logic buf_en
);

    // SELECTION
    // test_en is the first operand, so that a low test_en gives known outputs while test_sel is unknown.
    assign sel_ve   = test_en & ~test_sel1 & test_sel0;
    assign sel_vg1  = test_en & test_sel1 & ~test_sel0;
    assign sel_vref = ~(sel_ve | sel_vg1);

    // TEST-MODE ENABLES
    assign copy_en = test_en;
    assign buf_en  = test_en;

endmodule
