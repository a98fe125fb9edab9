// =============================================================================
// mash_model.sv    real-number model of the analog 1-1 MASH
// =============================================================================

// Parameters come from the block runs of the model bench, through
// model_parameter() in the harness, by the names below.
import "DPI-C" function real model_parameter(input string name);

module mash_model (
    input  logic clk,
    input  real  vin,
    input  logic t,
    input  logic t_en,
    output logic y1,
    output logic y2
);

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    // Each stage is a switched-capacitor integrator in differential volts.
    // Its OTA holds the summing node at -e(v), where e is the integral of
    // 1/A over the output, so e(v) = v/A for a constant gain. Charge on the
    // summing node in the integrate phase gives, with r = Cs/Cf and
    // c = Cp/Cf (Cp the summing-node parasitic, pair gates included),
    //
    //     v' + (1 + r + c) e(v') = v + (1 + c) e(v) + r (u - y FS)
    //
    // which for a constant A is v' = p v + g (u - y FS), with
    //
    //     p = (1 + (1 + c)/A) / (1 + (1 + r + c)/A)
    //     g = r / (1 + (1 + r + c)/A)
    //
    // and 1 + r + c = 1/beta, the feedback factor that loop1 and loop2 print.
    // The step then falls short of its final value by the settling error.
    // Stage 2 has three input capacitors, C2a on v1 and C2b, C2d on the y1
    // and y2 DACs, in place of Cs.
    //
    // OTA noise vn at the input holds the summing node at -vn when the
    // integrate phase ends, and the output carries vn/beta. The input
    // capacitors leave the node with their share of that charge, so v keeps
    //
    //     r beta n    (n the OTA's output noise, from a .noise run)
    //
    // from one period to the next, while n itself only reaches what the
    // comparator and stage 2 sample in that period.

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    real full_scale;                        // V, refp - refn
    real gain1[5], gain2[5];                // V/V, at -1, -1/2, 0, 1/2 and 1 of the swing
    real swing1, swing2;                    // V differential
    real r1, c1;                            // Cs1/Cf1, Cp1/Cf1
    real r2a, r2b, r2d, c2;                 // C2a, C2b, C2d and Cp2 over Cf2
    real settle1;                           // unsettled share of a stage-1 step
    real t_size;                            // V, t referred to comparator 1
    real noise_cs1;                         // V, sampled kT/C of Cs1 at the input
    real noise_c2;                          // V, sampled kT/C of C2a..C2d on v2
    real noise_ota1, noise_ota2;            // V, OTA output noise of v1 and v2

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------
    // xorshift64* uniform numbers and Box-Muller pairs
    logic [63:0] state;
    real         spare;
    logic        has_spare;

    function automatic real uniform();
        logic [63:0] x;
        x     = state;
        x     = x ^ (x >> 12);
        x     = x ^ (x << 25);
        x     = x ^ (x >> 27);
        state = x;
        x     = x * 64'h2545f4914f6cdd1d;
        return (real'(x[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (has_spare) begin
            has_spare = 1'b0;
            return spare;
        end
        radius    = $sqrt(-2.0 * $ln(uniform()));
        angle     = 6.283185307179586 * uniform();
        spare     = radius * $sin(angle);
        has_spare = 1'b1;
        return radius * $cos(angle);
    endfunction

    // -------------------------------------------------------------------------
    // OTA gain against output swing
    // -------------------------------------------------------------------------
    // Piecewise linear through the five measured points, the end segments
    // carried on beyond them, held at 1 V/V or more
    function automatic real gain_at(int stage, real v);
        real x, a;
        int  k;
        x = 2.0 * v / ((stage == 1) ? swing1 : swing2) + 2.0;
        k = (x < 1.0) ? 0 : (x >= 3.0) ? 3 : int'($floor(x));
        if (stage == 1) begin
            a = gain1[k] + (x - k) * (gain1[k + 1] - gain1[k]);
        end else begin
            a = gain2[k] + (x - k) * (gain2[k + 1] - gain2[k]);
        end
        return (a < 1.0) ? 1.0 : a;
    endfunction

    // e(v), the integral of 1/A from 0 to v, by Simpson's rule on 4 intervals
    function automatic real error_at(int stage, real v);
        real h, sum;
        h   = v / 4.0;
        sum = 1.0 / gain_at(stage, 0.0)
            + 4.0 / gain_at(stage, h)
            + 2.0 / gain_at(stage, 2.0 * h)
            + 4.0 / gain_at(stage, 3.0 * h)
            + 1.0 / gain_at(stage, v);
        return sum * h / 3.0;
    endfunction

    // Solve v' + load e(v') = right for v', from a constant-gain start
    function automatic real output_for(int stage, real right, real load);
        real v;
        v = right / (1.0 + load / gain_at(stage, 0.0));
        for (int iteration = 0; iteration < 4; iteration++) begin
            v = v - (v + load * error_at(stage, v) - right)
                  / (1.0 + load / gain_at(stage, v));
        end
        return v;
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    real v1, v2;

    initial begin
        full_scale = model_parameter("full_scale_v");
        gain1[0]   = model_parameter("gain1_lo_far");
        gain1[1]   = model_parameter("gain1_lo_near");
        gain1[2]   = model_parameter("gain1_mid");
        gain1[3]   = model_parameter("gain1_hi_near");
        gain1[4]   = model_parameter("gain1_hi_far");
        swing1     = model_parameter("swing1_v");
        gain2[0]   = model_parameter("gain2_lo_far");
        gain2[1]   = model_parameter("gain2_lo_near");
        gain2[2]   = model_parameter("gain2_mid");
        gain2[3]   = model_parameter("gain2_hi_near");
        gain2[4]   = model_parameter("gain2_hi_far");
        swing2     = model_parameter("swing2_v");
        r1         = model_parameter("r1");
        c1         = model_parameter("c1");
        r2a        = model_parameter("r2a");
        r2b        = model_parameter("r2b");
        r2d        = model_parameter("r2d");
        c2         = model_parameter("c2");
        settle1    = model_parameter("settle1");
        t_size     = model_parameter("t_size_v");
        noise_cs1  = model_parameter("noise_cs1_v");
        noise_c2   = model_parameter("noise_c2_v");
        noise_ota1 = model_parameter("noise_ota1_v");
        noise_ota2 = model_parameter("noise_ota2_v");
        state      = 64'(longint'(model_parameter("seed"))) ^ 64'h9e3779b97f4a7c15;
        has_spare  = 1'b0;
        spare      = 0.0;
        v1         = 0.0;
        v2         = 0.0;
        y1         = 1'b0;
        y2         = 1'b0;
    end

    // -------------------------------------------------------------------------
    // One clock period
    // -------------------------------------------------------------------------
    // Both comparators decide on the held outputs as clk rises. In phi1 Cs1
    // samples the input and C2a samples v1; in phi2 both stages integrate.
    always @(posedge clk) begin
        real seen1, sampled1, seen2, decision1, u1, right1, target1, dac1, dac2, right2, target2;
        real beta1, beta2;
        logic bit1, bit2;

        // outputs as the comparators and C2a sample them
        seen1    = v1 + noise_ota1 * gaussian();
        sampled1 = v1 + noise_ota1 * gaussian();
        seen2    = v2 + noise_ota2 * gaussian();

        // comparators, t added to comparator 1
        decision1 = seen1 + (t_en ? (t ? t_size : -t_size) : 0.0);
        bit1      = decision1 > 0.0;
        bit2      = seen2 > 0.0;
        dac1      = bit1 ? full_scale : -full_scale;
        dac2      = bit2 ? full_scale : -full_scale;

        // stage 1
        u1      = vin * full_scale + noise_cs1 * gaussian();
        right1  = v1 + (1.0 + c1) * error_at(1, v1) + r1 * (u1 - dac1);
        target1 = output_for(1, right1, 1.0 + r1 + c1);
        beta1   = 1.0 / (1.0 + r1 + c1);

        // stage 2
        right2  = v2 + (1.0 + c2) * error_at(2, v2)
                + r2a * sampled1 - r2b * dac1 - r2d * dac2 + noise_c2 * gaussian();
        target2 = output_for(2, right2, 1.0 + r2a + r2b + r2d + c2);
        beta2   = 1.0 / (1.0 + r2a + r2b + r2d + c2);

        // charge that the input capacitors take from the noisy summing node
        v1 <= v1 + (1.0 - settle1) * (target1 - v1) + r1 * beta1 * noise_ota1 * gaussian();
        v2 <= target2 + (r2a + r2b + r2d) * beta2 * noise_ota2 * gaussian();
        y1 <= bit1;
        y2 <= bit2;
    end

endmodule
