// =============================================================================
// reset_test.sv    unknown outputs of the engine after reset
// =============================================================================

`timescale 1ps / 1ps

module reset_test;

    localparam time PERIOD = 12_500;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b1;
    logic        cal = 1'b0;
    logic        y1 = 1'b0;
    logic        y2 = 1'b0;
    logic        t;
    logic        t_en;
    logic [15:0] word;
    logic        ready;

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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------
    // Each output bit counts once, however often it is seen unknown.
    localparam int BITS = 19;

    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;
    int              samples = 0;

    assign outputs = {t, t_en, word, ready};

    task automatic sample;
        for (int k = 0; k < BITS; k++) begin
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                unknown[k] = 1'b1;
            end
        end
        samples++;
    endtask

    function automatic string bit_name(input int k);
        case (k)
            18:      bit_name = "t";
            17:      bit_name = "t_en";
            0:       bit_name = "ready";
            default: bit_name = $sformatf("word[%0d]", k - 1);
        endcase
    endfunction

    // Bits from a fixed seed, changed 2 ns after each rise as the comparators do
    int seed = 7;

    always @(posedge clk) begin
        #2000;
        y1 = $random(seed);
        y2 = $random(seed);
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // Assert reset from an unknown level in power-down, release pd in reset, then run, calibrate and power
    // down again, sampling every half period from the first rise in reset.
    int count;

    initial begin
        #1000;
        rst_n = 1'b0;
        @(posedge clk);
        #1;
        repeat (4) begin
            sample;
            #(PERIOD / 2);
        end
        pd = 1'b0;
        repeat (4) begin
            sample;
            #(PERIOD / 2);
        end
        rst_n = 1'b1;
        repeat (120) begin
            sample;
            #(PERIOD / 2);
        end
        cal = 1'b1;
        repeat (120) begin
            sample;
            #(PERIOD / 2);
        end
        pd = 1'b1;
        repeat (10) begin
            sample;
            #(PERIOD / 2);
        end
        pd = 1'b0;
        repeat (120) begin
            sample;
            #(PERIOD / 2);
        end

        count = 0;
        for (int k = 0; k < BITS; k++) begin
            if (unknown[k]) begin
                $display("unknown %s", bit_name(k));
                count++;
            end
        end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
