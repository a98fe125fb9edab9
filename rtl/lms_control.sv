// =============================================================================
// lms_control.sv    freeze, schedule and ready of the calibration engine
// =============================================================================

module lms_control #(
    parameter int LEVEL_CYCLES = 381_297
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cal,
    output logic       t_en,
    output logic       adapt,
    output logic [4:0] mu_shift,
    output logic       ready,
    output logic       restore
);

    // Eleven levels of LEVEL_CYCLES updates, mu = 2^-10 to 2^-20, after 35
    // periods of synchroniser and settling: 2^22 periods from cal, less two
    localparam logic [4:0] MU_FIRST    = 5'd10;
    localparam logic [4:0] MU_LAST     = 5'd20;
    localparam int         STEP_WIDTH  = $clog2(LEVEL_CYCLES);
    localparam int         SETTLE_MAX  = 32;
    localparam int         SYNC_STAGES = 2;

    // ready waits for clock_gen's wake reset, the pipeline lag and the FIR's
    // taps, plus one period for the wake counter's runt first clock
    localparam int WAKE_RISES  = 8;
    localparam int LAG_PERIODS = 3;
    localparam int TAPS        = 8;
    localparam int READY_RISES = WAKE_RISES + LAG_PERIODS + TAPS + 1;

    // -------------------------------------------------------------------------
    // Freeze
    // -------------------------------------------------------------------------
    // pd clears the release chain at once, so a pulse shorter than a clock
    // period still freezes the taps; only the release is synchronised.
    // hold_n is gated from two asynchronous inputs that can only clear, so a
    // glitch on it freezes and nothing more. adapt falls with it; a pd edge
    // inside the taps' setup window can leave that period's update half
    // applied, which matters only in a calibration, and that restarts.
    logic                   hold_n;
    logic [SYNC_STAGES-1:0] release_sync;
    logic                   released;

    assign hold_n   = rst_n & ~pd;
    assign released = release_sync[SYNC_STAGES-1];

    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            release_sync <= '0;
        end else begin
            release_sync <= {release_sync[SYNC_STAGES-2:0], 1'b1};
        end
    end

    // -------------------------------------------------------------------------
    // Settling count
    // -------------------------------------------------------------------------
    // Periods since the release or since a calibration started. Nothing adapts
    // and the schedule holds until it reaches SETTLE_MAX.
    logic [5:0] settle;
    logic       awake;
    logic       waking;
    logic       start;

    assign awake  = settle == 6'(SETTLE_MAX);
    assign waking = released && settle == 6'(SETTLE_MAX - 1);

    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            settle <= '0;
        end else if (start) begin
            settle <= '0;
        end else if (released && !awake) begin
            settle <= settle + 6'd1;
        end
    end

    // -------------------------------------------------------------------------
    // Ready
    // -------------------------------------------------------------------------
    // settle reads n - 3 just before the n-th rise after pd falls
    always_ff @(posedge clk or negedge hold_n) begin
        if (!hold_n) begin
            ready <= 1'b0;
        end else if (released && settle == 6'(READY_RISES - SYNC_STAGES - 1)) begin
            ready <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Calibration request
    // -------------------------------------------------------------------------
    logic [SYNC_STAGES-1:0] cal_sync;
    logic                   cal_seen;

    assign cal_seen = cal_sync[SYNC_STAGES-1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_sync <= '0;
        end else begin
            cal_sync <= {cal_sync[SYNC_STAGES-2:0], cal};
        end
    end

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------
    // A calibration that pd interrupts restarts from the first level once the
    // settling count ends. One that cal abandons pulses restore, so that the
    // datapath takes back the taps it kept when t_en rose.
    logic                  calibrating;
    logic                  finished;
    logic [4:0]            level;
    logic [STEP_WIDTH-1:0] step;

    assign start    = awake && cal_seen && !calibrating && !finished;
    assign adapt    = awake && calibrating && cal_seen;
    assign mu_shift = level;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            calibrating <= 1'b0;
            finished    <= 1'b0;
            restore     <= 1'b0;
            level       <= MU_FIRST;
            step        <= '0;
        end else begin
            restore <= 1'b0;

            if (waking && calibrating) begin
                level <= MU_FIRST;
                step  <= '0;
            end else if (awake && !cal_seen) begin
                finished    <= 1'b0;
                calibrating <= 1'b0;
                restore     <= calibrating;
            end else if (start) begin
                calibrating <= 1'b1;
                level       <= MU_FIRST;
                step        <= '0;
            end else if (adapt) begin
                if (step != STEP_WIDTH'(LEVEL_CYCLES - 1)) begin
                    step <= step + 1'b1;
                end else if (level != MU_LAST) begin
                    step  <= '0;
                    level <= level + 5'd1;
                end else begin
                    calibrating <= 1'b0;
                    finished    <= 1'b1;
                end
            end
        end
    end

    // -------------------------------------------------------------------------
    // Test enable
    // -------------------------------------------------------------------------
    // Launch t_en on the falling edge, while comparator 1 is in reset.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_en <= 1'b0;
        end else begin
            t_en <= calibrating;
        end
    end

endmodule
