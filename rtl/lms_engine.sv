// =============================================================================
// lms_engine.sv    calibration engine and output word of the MASH
// =============================================================================

module lms_engine (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal,
    input  logic        y1,
    input  logic        y2,
    output logic        t,
    output logic        t_en,
    output logic [15:0] word,
    output logic        ready
);

    // Words and taps share one scale, +1 = 4096 (12 fractional bits)
    localparam int                          TAPS      = 8;
    localparam int                          SUM_WIDTH = 20;
    localparam logic signed [15:0]          ONE       = 16'sd4096;
    localparam logic signed [SUM_WIDTH-1:0] WORD_MAX  = SUM_WIDTH'(32767);
    localparam logic signed [SUM_WIDTH-1:0] WORD_MIN  = -SUM_WIDTH'(32768);

    // -------------------------------------------------------------------------
    // Control
    // -------------------------------------------------------------------------
    /* verilator lint_off UNUSEDSIGNAL */
    logic       adapt;
    logic [4:0] mu_shift;
    /* verilator lint_on UNUSEDSIGNAL */

    lms_control control (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .cal      (cal),
        .t_en     (t_en),
        .adapt    (adapt),
        .mu_shift (mu_shift),
        .ready    (ready)
    );

    // -------------------------------------------------------------------------
    // Bit capture
    // -------------------------------------------------------------------------
    // y1_line[k] and y2_line[k] hold the bits captured k edges ago.
    logic [1:0]      y1_line;
    logic [TAPS-1:0] y2_line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            y1_line <= '0;
            y2_line <= '0;
        end else begin
            y1_line <= {y1_line[0], y1};
            y2_line <= {y2_line[TAPS-2:0], y2};
        end
    end

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------
    // Launch t on the falling edge, while comparator 1 is in reset,
    // so that it never moves inside its sampling window at the rising edge.
    // PRBS15, x^15 + x^14 + 1
    logic [14:0] lfsr;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= '1;
        end else begin
            lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
        end
    end

    assign t = lfsr[14];

    // -------------------------------------------------------------------------
    // Taps
    // -------------------------------------------------------------------------
    // Held at the nominal (1, -1, 0, 0, 0, 0, 0, 0) until adaptation is added.
    logic [TAPS-1:0][15:0] tap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap    <= '0;
            tap[0] <= ONE;
            tap[1] <= -ONE;
        end
    end

    // -------------------------------------------------------------------------
    // Output word
    // -------------------------------------------------------------------------
    // D = z^-1 Y1 + W(z) Y2, with each bit taken as +1 or -1. The sum runs in
    // 20 bits and the word saturates at the 16-bit limits. word is registered,
    // one edge after the capture of the newest Y2.

    // partial[k] sums z^-1 Y1 and the first k taps
    logic [TAPS:0][SUM_WIDTH-1:0] partial;
    logic signed [SUM_WIDTH-1:0]  sum;

    assign partial[0] = y1_line[1] ? SUM_WIDTH'(ONE) : -SUM_WIDTH'(ONE);

    for (genvar k = 0; k < TAPS; k++) begin : g_tap
        logic signed [SUM_WIDTH-1:0] term;
        assign term           = SUM_WIDTH'($signed(tap[k]));
        assign partial[k + 1] = y2_line[k] ? partial[k] + term : partial[k] - term;
    end

    assign sum = $signed(partial[TAPS]);

    // saturate to 16 bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word <= '0;
        end else if (sum > WORD_MAX) begin
            word <= 16'h7fff;
        end else if (sum < WORD_MIN) begin
            word <= 16'h8000;
        end else begin
            word <= sum[15:0];
        end
    end


endmodule
