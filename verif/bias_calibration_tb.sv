// ----------------------------------------------------------------------------
// bias_calibration_tb.sv
// Self-checking testbench of the calibration logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bias_calibration_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    // win rises T_WINDOW after cal, and cal falls CAL_AFTER_WIN later while
    // the comparators hold. win falls WIN_AFTER_CAL after cal.
    localparam real T_WINDOW      = 2000.0;
    localparam real CAL_AFTER_WIN = 5.0;
    localparam real WIN_AFTER_CAL = 15.0;
    localparam real SETTLE        = 3.0;
    localparam real GAP           = 50.0;

    typedef enum logic [1:0] {ZBB, FBB, RBB} bias_t;

    logic rst_n;
    logic cal;
    logic cmp_hi;
    logic cmp_lo;
    wire  sel_fbb;
    wire  sel_zbb;
    wire  sel_rbb;

    bias_calibration dut (
        .rst_n   (rst_n),
        .cal     (cal),
        .cmp_hi  (cmp_hi),
        .cmp_lo  (cmp_lo),
        .sel_fbb (sel_fbb),
        .sel_zbb (sel_zbb),
        .sel_rbb (sel_rbb)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    bias_t held;
    int    checks;
    int    mismatches;
    bit    seen_pair [4];

    function automatic bias_t bin(input logic hi, input logic lo);
        if (hi && lo)
            return FBB;
        if (!hi && !lo)
            return RBB;
        return ZBB;
    endfunction

    function automatic logic [2:0] selects(input bias_t bias);
        case (bias)
            FBB:     return 3'b100;
            RBB:     return 3'b001;
            default: return 3'b010;
        endcase
    endfunction

    // Inputs are set through these so that the model follows every event
    task automatic set_reset(input logic value);
        rst_n = value;
        if (!value)
            held = ZBB;
    endtask

    task automatic set_cal(input logic value);
        if (cal && !value && rst_n) begin
            held = bin(cmp_hi, cmp_lo);
            seen_pair[{cmp_hi, cmp_lo}] = 1;
        end
        cal = value;
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input string step);
        logic [2:0] expected;
        logic [2:0] actual;

        #(SETTLE);
        expected = cal ? selects(ZBB) : selects(held);
        actual   = {sel_fbb, sel_zbb, sel_rbb};
        checks++;
        if (actual !== expected || $countones(actual) != 1) begin
            mismatches++;
            $display("MISMATCH at %0t, %s: cal=%b hi=%b lo=%b rst_n=%b fbb/zbb/rbb=%b expected %b",
                     $time, step, cal, cmp_hi, cmp_lo, rst_n, actual, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // One calibration as the monitor runs it. Before win the comparators
    // show the other code, and after win falls they change again, so that
    // only cal's falling edge can explain the latched bias.
    task automatic calibrate(input logic hi, input logic lo,
                             input bit reset_in_window, input bit reset_at_fall);
        {cmp_hi, cmp_lo} = {~hi, ~lo};
        check("before cal");
        set_cal(1);
        check("cal high");

        if (reset_in_window) begin
            #(T_WINDOW / 4);
            set_reset(0);
            check("reset in window");
            #(T_WINDOW / 4);
            set_reset(1);
            check("reset released in window");
            #(T_WINDOW / 2 - 3 * SETTLE);
        end else begin
            #(T_WINDOW / 2);
            {cmp_hi, cmp_lo} = {hi, ~lo};
            if (reset_at_fall)
                set_reset(0);
            check("comparators before win");
            #(T_WINDOW / 2 - 2 * SETTLE);
        end

        // win rises, both comparators decide
        {cmp_hi, cmp_lo} = {hi, lo};
        check("comparators decided");
        #(CAL_AFTER_WIN - SETTLE);
        set_cal(0);
        check("cal fell");

        // win falls, comparators released
        #(WIN_AFTER_CAL - SETTLE);
        {cmp_hi, cmp_lo} = {~hi, ~lo};
        check("win fell");
        if (reset_at_fall) begin
            #(GAP);
            set_reset(1);
            check("reset released after cal");
        end
        #(GAP);
        {cmp_hi, cmp_lo} = 2'b00;
        check("idle");
    endtask

    int pair;
    int previous;
    int covered;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        checks     = 0;
        mismatches = 0;
        held       = ZBB;
        cal        = 0;
        cmp_hi     = 0;
        cmp_lo     = 0;

        // Reset before any calibration
        set_reset(0);
        check("power-up reset");
        #(GAP);
        set_reset(1);
        check("reset released");

        // Every pair from reset
        for (pair = 0; pair < 4; pair++) begin
            calibrate(pair[1], pair[0], 0, 0);
            #(GAP);
            set_reset(0);
            check("reset after calibration");
            #(GAP);
            set_reset(1);
            check("reset released");
        end

        // Second calibration from every bias, without reset
        for (previous = 0; previous < 4; previous++)
            for (pair = 0; pair < 4; pair++) begin
                calibrate(previous[1], previous[0], 0, 0);
                #(GAP);
                calibrate(pair[1], pair[0], 0, 0);
                #(GAP);
            end

        // Reset during a calibration, released before cal falls
        for (pair = 0; pair < 4; pair++) begin
            calibrate(1, 1, 0, 0);
            calibrate(pair[1], pair[0], 1, 0);
        end

        // Reset held across cal's fall
        for (pair = 0; pair < 4; pair++) begin
            calibrate(0, 0, 0, 0);
            calibrate(pair[1], pair[0], 0, 1);
        end

        // Reset after a calibration, then recalibration
        calibrate(1, 1, 0, 0);
        #(GAP);
        set_reset(0);
        check("reset after FBB");
        #(GAP);
        set_reset(1);
        check("reset released");
        calibrate(1, 1, 0, 0);

        covered = 0;
        for (pair = 0; pair < 4; pair++)
            covered += seen_pair[pair];
        if (covered != 4) begin
            mismatches++;
            $display("MISMATCH: %0d of 4 comparator pairs seen at cal's fall", covered);
        end

        $display("checks = %0d", checks);
        $display("mismatches = %0d", mismatches);
        $display("bias_calibration_tb done");
        $finish;
    end

endmodule
