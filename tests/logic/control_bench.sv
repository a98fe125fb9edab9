// =============================================================================
// control_bench.sv    self-checking bench of lms_control
// =============================================================================

`timescale 1ps / 1ps

module control_bench;

    // Four cycles a level keeps the whole schedule at 44 updates
    localparam int  LEVEL_CYCLES = 4;
    localparam int  LEVELS       = 11;
    localparam time PERIOD       = 12_500;
    localparam int  READY_RISES  = 20;
    localparam int  HOLD_RISES   = 34;

    // Rises after cal before the first update: two to synchronise cal, one
    // to start and 32 of settling. With 381297 updates a level the last one
    // comes 2^22 less two rises after cal rises.
    localparam int  CAL_OVERHEAD = 35;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       cal = 1'b0;
    logic       t_en;
    logic       adapt;
    logic [4:0] mu_shift;
    logic       ready;
    logic       restore;

    lms_control #(.LEVEL_CYCLES(LEVEL_CYCLES)) dut (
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

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reporting
    // -------------------------------------------------------------------------
    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            $display("pass %s", name);
        end else begin
            $display("fail %s: %s", name, detail);
        end
    endtask

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------
    // quiet counts the rises since pd was last high. Up to HOLD_RISES of them
    // adapt must stay low and mu_shift and t_en must keep their value at pd.
    int         quiet = 1000;
    int         rise_count = 0;
    int         last_update = 0;
    int         hold_errors = 0;
    int         updates[0:31];
    int         restores = 0;
    int         restore_rises = 0;
    int         t_en_errors = 0;
    int         async_errors = 0;
    logic [4:0] held_mu;
    logic       held_t_en;
    time        last_fall = 0;

    always @(posedge pd) begin
        quiet     = 0;
        held_mu   = mu_shift;
        held_t_en = t_en;
        #1;
        if (adapt !== 1'b0 || ready !== 1'b0) begin
            async_errors++;
        end
    end

    always @(posedge clk) begin
        rise_count++;
        quiet = pd ? 0 : quiet + 1;
        if (quiet <= HOLD_RISES && rst_n) begin
            if (adapt !== 1'b0 || mu_shift !== held_mu || t_en !== held_t_en) begin
                hold_errors++;
            end
        end
        if (adapt === 1'b1) begin
            updates[mu_shift]++;
            last_update = rise_count;
        end
        if (restore === 1'b1) begin
            restore_rises++;
        end
    end

    always @(posedge restore) begin
        restores++;
    end

    always @(negedge clk) begin
        last_fall = $time;
    end

    // t_en may move only just after a falling edge
    always @(t_en) begin
        if (rst_n && (clk !== 1'b0 || $time - last_fall > 100)) begin
            t_en_errors++;
        end
    end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------
    task automatic rises(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic clear_updates;
        for (int level = 0; level < 32; level++) begin
            updates[level] = 0;
        end
    endtask

    // Raise pd 3 ns after a rise, for width ps
    task automatic pd_pulse(input time width);
        @(posedge clk);
        #3000;
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    // Rises from now until ready is high, after each rise
    task automatic rises_to_ready(output int count);
        count = 0;
        while (count < 200) begin
            @(posedge clk);
            count++;
            #1;
            if (ready === 1'b1) begin
                break;
            end
        end
    endtask

    function automatic int total_updates;
        total_updates = 0;
        for (int level = 0; level < 32; level++) begin
            total_updates += updates[level];
        end
    endfunction

    // Reports whether every level got LEVEL_CYCLES updates and no other did
    task automatic report_schedule(input string name);
        bit    ok = 1'b1;
        string detail = "";
        for (int level = 0; level < 32; level++) begin
            if (updates[level] != ((level >= 10 && level <= 20) ? LEVEL_CYCLES : 0)) begin
                ok = 1'b0;
                detail = {detail, (detail == "") ? "" : ", ",
                    $sformatf("mu_shift %0d got %0d updates", level, updates[level])};
            end
        end
        report(name, ok, detail);
    endtask

    task automatic wait_level(input logic [4:0] level);
        int count = 0;
        while (!(adapt === 1'b1 && mu_shift == level) && count < 1000) begin
            @(posedge clk);
            count++;
        end
    endtask

    // Until a calibration has started and ended, at most 2000 rises
    task automatic wait_finish;
        int count = 0;
        while (t_en !== 1'b1 && count < 100) begin
            @(posedge clk);
            count++;
        end
        while ((t_en === 1'b1 || adapt === 1'b1) && count < 2000) begin
            @(posedge clk);
            count++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    int    count;
    time   fall_time;
    int    start_rise;
    time   ready_time;

    initial begin
        clear_updates;
        held_mu   = 5'd10;
        held_t_en = 1'b0;

        // reset
        rises(3);
        #1;
        report("control_reset_outputs",
            t_en === 1'b0 && adapt === 1'b0 && mu_shift === 5'd10 && ready === 1'b0
                && restore === 1'b0,
            $sformatf("t_en %b adapt %b mu_shift %b ready %b restore %b",
                t_en, adapt, mu_shift, ready, restore));
        @(negedge clk);
        rst_n = 1'b1;
        rises_to_ready(count);
        report("control_ready_after_reset", count == READY_RISES,
            $sformatf("ready at rise %0d after reset, expected %0d", count, READY_RISES));

        // pd in operation, long and short
        quiet = 1000;
        pd_pulse(10 * PERIOD);
        fall_time = $time;
        rises_to_ready(count);
        ready_time = $time - 1;
        report("control_ready_after_pd", count == READY_RISES,
            $sformatf("ready at rise %0d after pd fell, expected %0d", count, READY_RISES));
        $display("figure time_to_ready_ns = %.1f", real'(ready_time - fall_time) / 1000.0);

        pd_pulse(3000);
        rises_to_ready(count);
        report("control_ready_after_short_pd", count == READY_RISES,
            $sformatf("ready at rise %0d after a 3 ns pd pulse, expected %0d",
                count, READY_RISES));
        rises(40);
        report("control_operation_idle", total_updates() == 0 && t_en === 1'b0,
            $sformatf("%0d updates, t_en %b without cal", total_updates(), t_en));

        // a whole calibration
        clear_updates;
        restores = 0;
        #1000 cal = 1'b1;
        start_rise = rise_count;
        wait_finish;
        report_schedule("control_schedule");
        report("control_calibration_length",
            last_update - start_rise == CAL_OVERHEAD + LEVELS * LEVEL_CYCLES,
            $sformatf("last update at rise %0d after cal rose, expected %0d",
                last_update - start_rise, CAL_OVERHEAD + LEVELS * LEVEL_CYCLES));
        report("control_no_restore_at_end", restores == 0,
            $sformatf("%0d restore pulses", restores));
        clear_updates;
        pd_pulse(3000);
        rises(100);
        report("control_finished_stays", total_updates() == 0 && t_en === 1'b0,
            $sformatf("%0d updates, t_en %b after a pd pulse with cal still high",
                total_updates(), t_en));
        #1000 cal = 1'b0;
        rises(10);

        // calibrations interrupted by a short and a long pd
        #1000 cal = 1'b1;
        wait_level(5'd13);
        rises(2);
        fork
            pd_pulse(3000);
            @(posedge pd) clear_updates;
        join
        wait_finish;
        report_schedule("control_restart_after_short_pd");
        #1000 cal = 1'b0;
        rises(10);

        #1000 cal = 1'b1;
        wait_level(5'd17);
        fork
            pd_pulse(40 * PERIOD);
            @(posedge pd) clear_updates;
        join
        wait_finish;
        report_schedule("control_restart_after_long_pd");
        #1000 cal = 1'b0;
        rises(10);

        // calibrations abandoned by cal, while running and while powered down
        #1000 cal = 1'b1;
        wait_level(5'd12);
        #1000;
        restores      = 0;
        restore_rises = 0;
        cal = 1'b0;
        clear_updates;
        rises(60);
        report("control_abandon",
            restores == 1 && restore_rises == 1 && t_en === 1'b0 && total_updates() <= 2,
            $sformatf("%0d restore pulses over %0d rises, t_en %b, %0d updates after cal fell",
                restores, restore_rises, t_en, total_updates()));

        #1000 cal = 1'b1;
        wait_level(5'd15);
        restores      = 0;
        restore_rises = 0;
        fork
            pd_pulse(20 * PERIOD);
            begin
                #(5 * PERIOD);
                cal = 1'b0;
            end
        join
        clear_updates;
        rises(80);
        report("control_abandon_in_pd",
            restores == 1 && restore_rises == 1 && t_en === 1'b0 && total_updates() == 0,
            $sformatf("%0d restore pulses over %0d rises, t_en %b, %0d updates",
                restores, restore_rises, t_en, total_updates()));

        // whole-run monitors
        report("control_freeze_holds", hold_errors == 0,
            $sformatf("%0d rises with adapt, mu_shift or t_en moving within %0d rises of pd",
                hold_errors, HOLD_RISES));
        report("control_pd_acts_at_once", async_errors == 0,
            $sformatf("%0d pd rises leaving adapt or ready high", async_errors));
        report("control_t_en_on_falling_edge", t_en_errors == 0,
            $sformatf("%0d t_en changes away from a falling edge", t_en_errors));
        $display("done control_bench");
        $finish;
    end

endmodule
