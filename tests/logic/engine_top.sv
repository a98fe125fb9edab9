// =============================================================================
// engine_top.sv    engine around the model for the logic bench
// =============================================================================

module engine_top (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             pd,
    input  logic             cal,
    input  logic             drive,
    input  logic             y1_drive,
    input  logic             y2_drive,
    output logic             y1,
    output logic             y2,
    output logic             t,
    output logic             t_en,
    output logic [15:0]      word,
    output logic             ready,
    output logic             adapt,
    output logic [4:0]       mu_shift,
    output logic [7:0][15:0] taps
);

    // Input held on vcm, as in calibration
    real  vin;
    logic y1_model;
    logic y2_model;

    assign vin = 0.0;

    mash_model analog (
        .clk  (clk),
        .vin  (vin),
        .t    (t),
        .t_en (t_en),
        .y1   (y1_model),
        .y2   (y2_model)
    );

    // The bench may drive the bits itself
    assign y1 = drive ? y1_drive : y1_model;
    assign y2 = drive ? y2_drive : y2_model;

    lms_engine engine (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cal   (cal),
        .y1    (y1),
        .y2    (y2),
        .t     (t),
        .t_en  (t_en),
        .word  (word),
        .ready (ready)
    );

    // Inner signals that the bench judges
    assign adapt    = engine.control.adapt;
    assign mu_shift = engine.control.mu_shift;
    assign taps     = engine.tap;

endmodule
