// ----------------------------------------------------------------------------
// sar_tb.sv : self-checking testbench of sar_cal
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_tb;

    localparam real PERIOD_NS = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] trim;
    logic       half, ph_rst, ph_inta, ph_join, ph_intb, strobe, pd, done;

    int failures = 0;
    int checks = 0;
    real target;

    sar_cal dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    // replica and comparator
    // The decision is high when the trial current, in units, exceeds the
    // target, as the replica's swing then exceeds the threshold.
    always @(posedge strobe) cmp = (trim + 0.5 * half) > target;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------
    task automatic check_known(input string where);
        checks++;
        if ((^{trim, half, ph_rst, ph_inta, ph_join, ph_intb, strobe, pd, done}) === 1'bx)
            fail($sformatf("unknown output %s", where));
    endtask

    always @(negedge clk) check_known("at a falling clock edge");

    task automatic check_reset_state;
        checks++;
        if (trim !== 5'd14 || half !== 1'b1 || pd !== 1'b1 || done !== 1'b0
            || {ph_rst, ph_inta, ph_join, ph_intb, strobe} !== 5'b0)
            fail($sformatf("reset state trim=%0d half=%b pd=%b done=%b", trim, half, pd, done));
    endtask

    // ------------------------------------------------------------------------
    // Phase sequence of one calibration
    // ------------------------------------------------------------------------
    int slot_counts[5];
    int clocks_to_done;
    logic saw_half_in_trial;
    logic saw_inta;

    task automatic run_calibration(input real goal, output int code);
        target = goal;
        foreach (slot_counts[k]) slot_counts[k] = 0;
        saw_half_in_trial = 1'b0;
        saw_inta = 1'b0;
        clocks_to_done = 0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_reset_state();
        @(negedge clk) rst_n = 1'b1;
        while (!done && clocks_to_done < 400) begin
            @(posedge clk);
            #1;
            clocks_to_done++;
            if (ph_rst) slot_counts[0]++;
            if (ph_inta) slot_counts[1]++;
            if (ph_join) slot_counts[2]++;
            if (ph_intb) slot_counts[3]++;
            if (strobe) slot_counts[4]++;
            if ((ph_rst + ph_inta + ph_join + ph_intb + strobe) > 1) fail("phases overlap");
            if (ph_inta) saw_inta = 1'b1;
            if (!saw_inta && !ph_rst) fail("replica reset released before the first trial integrates");
            // the half cell may stay on only while the bias settles
            if (((ph_rst && saw_inta) | ph_inta | ph_join | ph_intb | strobe) && half)
                saw_half_in_trial = 1'b1;
            if (!done && pd && clocks_to_done > 1) fail("powered down before done");
        end
        code = trim;
    endtask

    task automatic check_sequence;
        checks++;
        if (slot_counts[0] != 31 + 15 || slot_counts[1] != 30 || slot_counts[2] != 5
            || slot_counts[3] != 30 || slot_counts[4] != 5)
            fail($sformatf("slot counts %0d %0d %0d %0d %0d", slot_counts[0], slot_counts[1],
                           slot_counts[2], slot_counts[3], slot_counts[4]));
        checks++;
        if (clocks_to_done != 32 + 5 * 17)
            fail($sformatf("done after %0d clocks", clocks_to_done));
        checks++;
        if (saw_half_in_trial) fail("half-unit cell on during a trial");
        checks++;
        if (!half || !pd) fail("half-unit cell off or calibration powered after done");
    endtask

    // ------------------------------------------------------------------------
    // Rounding over a fine sweep of the target
    // ------------------------------------------------------------------------
    initial begin
        int code;
        real error;
        logic [4:0] held;

        for (int step = 0; step <= 320; step++) begin
            run_calibration(step * 0.1 - 0.05 + 0.013, code);
            check_sequence();

            // final current (code plus the half cell) within half a unit
            error = code + 0.5 - target;
            checks++;
            if (target >= 0.0 && target <= 32.0 && (error > 0.5 || error < -0.5))
                fail($sformatf("target %.3f gave code %0d (error %.3f LSB)", target, code, error));
        end

        // clock gated after done: nothing moves
        held = trim;
        repeat (20) @(posedge clk);
        #1;
        checks++;
        if (trim !== held || !done) fail("outputs moved after done");

        // reset in the middle of a calibration restarts it
        target = 20.2;
        rst_n = 1'b0;
        #1 check_reset_state();
        @(negedge clk) rst_n = 1'b1;
        repeat (60) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        #1 check_reset_state();
        run_calibration(20.2, code);
        checks++;
        if (code != 20) fail($sformatf("restart gave code %0d", code));

        $display("sar_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
