// =============================================================================
// bench_control.sv    bench-only calibration schedule for the model
// =============================================================================

// Stands in for rtl/lms_control.sv in the model build until that module
// carries a schedule. Ports are the same.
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

    localparam int WAIT  = 64;
    localparam int SHIFT = 18;
    localparam int LAST  = 1 << 22;

    logic [22:0] count;

    // test enable launched on the falling edge, as in the engine
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_en <= 1'b0;
        end else begin
            t_en <= cal & !pd;
        end
    end

    // mu from 2^-10 to 2^-20, one step each 2^18 cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
        end else if (!cal || pd) begin
            count <= '0;
        end else if (count != 23'(LAST)) begin
            count <= count + 1'b1;
        end
    end

    logic [4:0] stage;

    always_comb begin
        stage    = count[22:SHIFT] >= 5'd10 ? 5'd10 : count[22:SHIFT];
        adapt    = cal && !pd && count >= 23'(WAIT) && count < 23'(LAST);
        mu_shift = 5'd10 + stage;
        ready    = !cal && !pd;
    end

endmodule
