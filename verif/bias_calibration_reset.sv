// ----------------------------------------------------------------------------
// bias_calibration_reset.sv
// Unknown-output test of the calibration logic reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bias_calibration_reset;

    localparam real STEP = 10.0;

    logic rst_n;
    logic cal;
    logic cmp_hi;
    logic cmp_lo;
    wire  sel_fbb;
    wire  sel_zbb;
    wire  sel_rbb;

    int checks;
    int unknowns;
    int combination;
    int pass;

    bias_calibration dut (
        .rst_n   (rst_n),
        .cal     (cal),
        .cmp_hi  (cmp_hi),
        .cmp_lo  (cmp_lo),
        .sel_fbb (sel_fbb),
        .sel_zbb (sel_zbb),
        .sel_rbb (sel_rbb)
    );

    // Icarus misreads $isunknown of a concatenation of nets, so the outputs
    // are copied to a variable first.
    task automatic check(input string phase);
        logic [2:0] outputs;

        #(STEP);
        outputs = {sel_fbb, sel_zbb, sel_rbb};
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("UNKNOWN at %0t, %s: rst_n=%b cal=%b hi=%b lo=%b fbb/zbb/rbb=%b%b%b",
                     $time, phase, rst_n, cal, cmp_hi, cmp_lo, sel_fbb, sel_zbb, sel_rbb);
        end
    endtask

    // Comparators change before cal, so no edge of cal meets a changing input
    task automatic apply(input int value, input string phase);
        {cmp_hi, cmp_lo} = value[1:0];
        check(phase);
        cal = value[2];
        check(phase);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        checks   = 0;
        unknowns = 0;

        // Power-up with cal high, so that no edge of cal or rst_n reaches
        // the flops before rst_n falls. Both flop nets keep their names
        // through synthesis.
        rst_n  = 1;
        cal    = 1;
        cmp_hi = 0;
        cmp_lo = 0;
        #(STEP);
        if (!$isunknown(dut.fbb_q) || !$isunknown(dut.rbb_q)) begin
            $display("flops known before reset, fbb_q=%b rbb_q=%b", dut.fbb_q, dut.rbb_q);
            $finish;
        end
        rst_n = 0;
        check("power-up reset");

        // Reset held, twice through every combination
        for (pass = 0; pass < 2; pass++)
            for (combination = 0; combination < 8; combination++)
                apply(combination, "reset held");

        // After release, and back to reset
        rst_n = 1;
        check("released");
        for (pass = 0; pass < 2; pass++)
            for (combination = 0; combination < 8; combination++)
                apply(combination, "released");
        rst_n = 0;
        check("reset again");
        for (combination = 0; combination < 8; combination++)
            apply(combination, "reset again");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $display("bias_calibration_reset done");
        $finish;
    end

endmodule
