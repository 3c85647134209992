// ----------------------------------------------------------------------------
// bias_calibration.sv
// Body-bias code latch for the p-well selector
// ----------------------------------------------------------------------------

module bias_calibration (
    input  logic rst_n,
    input  logic cal,
    input  logic cmp_hi,
    input  logic cmp_lo,
    output logic sel_fbb,
    output logic sel_zbb,
    output logic sel_rbb
);

    logic fbb_q;
    logic rbb_q;

    // Code latch, cal falling edge
    always_ff @(negedge cal or negedge rst_n) begin
        if (!rst_n) begin
            fbb_q <= 1'b0;
            rbb_q <= 1'b0;
        end else begin
            fbb_q <= cmp_hi & cmp_lo;
            rbb_q <= ~cmp_hi & ~cmp_lo;
        end
    end

    // Zero bias while calibrating
    assign sel_fbb = fbb_q & ~cal;
    assign sel_rbb = rbb_q & ~cal;
    assign sel_zbb = ~(sel_fbb | sel_rbb);

endmodule
