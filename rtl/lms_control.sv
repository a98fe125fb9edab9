// =============================================================================
// lms_control.sv    freeze, schedule and ready of the calibration engine
// =============================================================================

module lms_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cal,
    output logic       t_en,
    output logic       adapt,
    output logic [4:0] mu_shift,
    output logic       ready
);

    // -------------------------------------------------------------------------
    // Test enable
    // -------------------------------------------------------------------------
    // Launch t_en on the falling edge, while comparator 1 is in reset.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_en <= 1'b0;
        end else begin
            t_en <= cal;
        end
    end

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------
    // First cut: no adaptation, pd not yet read, ready held low.
    /* verilator lint_off UNUSEDSIGNAL */
    logic pd_unused;
    /* verilator lint_on UNUSEDSIGNAL */
    assign pd_unused = pd;

    assign adapt    = 1'b0;
    assign mu_shift = 5'd10;
    assign ready    = 1'b0;

endmodule
