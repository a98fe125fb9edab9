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
    logic       adapt;
    logic [4:0] mu_shift;
    logic       restore;

    lms_control control (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .cal      (cal),
        .t_en     (t_en),
        .adapt    (adapt),
        .mu_shift (mu_shift),
        .ready    (ready),
        .restore  (restore)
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
    // Delay line of t
    // -------------------------------------------------------------------------
    // t_line[j] holds the t that comparator 1 used j edges ago. A decision's
    // t first reaches D through y2_line[0] LAG edges later (measured in the
    // model), and reaches the low-passed error ORDER + 1 edges after that,
    // centred ORDER / 2 edges further back. Tap k correlates the error with
    // t_line[BASE + k].
    localparam int ORDER = 8;
    localparam int LAG   = 2;
    localparam int BASE  = LAG + 1 + ORDER + ORDER / 2;
    localparam int LINE  = BASE + TAPS;

    logic [LINE-1:0] t_line;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_line <= '0;
        end else begin
            t_line <= {t_line[LINE-2:0], t};
        end
    end

    // -------------------------------------------------------------------------
    // Low-pass of D
    // -------------------------------------------------------------------------
    // Binomial (1 + z^-1)^ORDER in registered stages, on D with 8 fractional
    // bits. The shaped stage-2 noise would otherwise swamp each update.
    localparam int ERROR_WIDTH = 16;
    localparam int LOW_WIDTH   = ERROR_WIDTH + ORDER;

    logic signed [SUM_WIDTH-1:0]   sum;
    logic [ORDER:0][LOW_WIDTH-1:0] low;
    logic [ORDER-1:0][LOW_WIDTH-1:0] low_delayed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low         <= '0;
            low_delayed <= '0;
        end else begin
            low[0]      <= LOW_WIDTH'($signed(sum[SUM_WIDTH-1:4]));
            low_delayed <= low[ORDER-1:0];
            for (int i = 1; i <= ORDER; i++) begin
                low[i] <= low[i - 1] + low_delayed[i - 1];
            end
        end
    end

    // -------------------------------------------------------------------------
    // Taps
    // -------------------------------------------------------------------------
    // Sign-data LMS. Each tap accumulates ACC_WIDTH bits, of which the word
    // uses the top 16 (12 fractional bits). The error low[ORDER] is D in
    // units of 2^-16 FS, so a step of mu = 2^-mu_shift adds
    // low[ORDER] 2^(14 - mu_shift) accumulator units (2^-30 FS). mu_shift
    // runs from 10 to 20.
    localparam int ACC_WIDTH = 34;
    localparam int EXTRA     = ACC_WIDTH - 16;

    logic signed [ACC_WIDTH-1:0] step;
    logic [TAPS-1:0][ACC_WIDTH-1:0] accumulator;
    logic [TAPS-1:0][15:0]          tap;
    logic [TAPS-1:0][15:0]          kept;
    logic                           t_en_before;

    assign step = ($signed(ACC_WIDTH'($signed(low[ORDER]))) <<< 4) >>> (mu_shift - 5'd10);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator    <= '0;
            accumulator[0] <= {ONE, EXTRA'(0)};
            accumulator[1] <= {-ONE, EXTRA'(0)};
        end else if (restore) begin
            for (int k = 0; k < TAPS; k++) begin
                accumulator[k] <= {kept[k], EXTRA'(0)};
            end
        end else if (adapt) begin
            for (int k = 0; k < TAPS; k++) begin
                accumulator[k] <= t_line[BASE + k] ? accumulator[k] + step
                                                  : accumulator[k] - step;
            end
        end
    end

    // Keep the taps in use as t_en rises; restore from lms_control puts them
    // back when cal is abandoned before the schedule ends
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_en_before <= 1'b0;
            kept        <= '0;
            kept[0]     <= ONE;
            kept[1]     <= -ONE;
        end else begin
            t_en_before <= t_en;
            if (t_en && !t_en_before) begin
                kept <= tap;
            end
        end
    end

    for (genvar k = 0; k < TAPS; k++) begin : g_tap_word
        assign tap[k] = accumulator[k][ACC_WIDTH-1 -: 16];
    end

    // -------------------------------------------------------------------------
    // Output word
    // -------------------------------------------------------------------------
    // D = z^-1 Y1 + W(z) Y2, with each bit taken as +1 or -1. The sum runs in
    // 20 bits and the word saturates at the 16-bit limits. word is registered,
    // one edge after the capture of the newest Y2.

    // partial[k] sums z^-1 Y1 and the first k taps
    logic [TAPS:0][SUM_WIDTH-1:0] partial;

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
