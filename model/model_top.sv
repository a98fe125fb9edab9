// =============================================================================
// model_top.sv    model, calibrating engine and nominal engine
// =============================================================================

module model_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic [63:0] vin_bits,
    output logic        y1,
    output logic        y2,
    output logic        t,
    output logic        t_en,
    output logic [15:0] word_cal,
    output logic [15:0] word_nominal,
    output logic [7:0][15:0] taps
);

    real vin;
    assign vin = $bitstoreal(vin_bits);

    mash_model analog (
        .clk  (clk),
        .vin  (vin),
        .t    (t),
        .t_en (t_en),
        .y1   (y1),
        .y2   (y2)
    );

    // Calibrates and drives t
    /* verilator lint_off PINCONNECTEMPTY */
    lms_engine engine_cal (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (1'b0),
        .cal   (cal),
        .y1    (y1),
        .y2    (y2),
        .t     (t),
        .t_en  (t_en),
        .word  (word_cal),
        .ready ()
    );

    // Never calibrates, so it forms the word with the nominal taps
    lms_engine engine_nominal (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (1'b0),
        .cal   (1'b0),
        .y1    (y1),
        .y2    (y2),
        .t     (),
        .t_en  (),
        .word  (word_nominal),
        .ready ()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    assign taps = engine_cal.tap;

endmodule
