`timescale 1ns / 1ps

module sequencer_tb;

    localparam realtime TRACK = 1000;
    localparam realtime HOLD  = 3000;
    localparam realtime PERIOD = TRACK + HOLD;

    logic clk;
    logic reset_n;
    logic enable;
    logic bias_en;
    logic clamp;
    logic ready;

    int       failures = 0;
    bit       clock_on = 0;
    bit       watching = 0;
    string    scenario = "start";
    realtime  track_time;
    realtime  hold_time;
    int       track_edges = 0;
    int       hold_edges = 0;

    logic     model_bias;
    logic     model_clamp;
    logic     model_ready;
    int       model_tracks;
    int       model_holds;

    realtime  clamp_fall;
    realtime  ready_rise;

    sequencer dut (.*);

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            if (failures <= 50)
                $display("FAIL %t %s: %s (bias_en %b clamp %b ready %b)",
                         $realtime, scenario, message, bias_en, clamp, ready);
        end
    endtask

    // icarus 13 gives $isunknown of a concatenation as 1, so reduce instead
    function automatic bit unknown(input logic [2:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // clock, which finishes its phase when clock_on drops and then holds that level
    initial begin
        clk = 1'b0;
        forever begin
            wait (clock_on);
            clk = 1'b1;
            #TRACK;
            wait (clock_on);
            clk = 1'b0;
            #HOLD;
        end
    end

    always @(posedge clk) begin
        track_time = $realtime;
        track_edges++;
    end

    always @(negedge clk) begin
        hold_time = $realtime;
        hold_edges++;
    end

    // reference model, written from the wake-up sequence rather than from the flops
    always @(clk or reset_n or enable) begin
        if (reset_n !== 1'b1 || enable !== 1'b1) begin
            model_bias   = 1'b0;
            model_clamp  = 1'b1;
            model_ready  = 1'b0;
            model_tracks = 0;
            model_holds  = 0;
        end else begin
            model_bias = 1'b1;
        end
    end

    always @(posedge clk) begin
        if (model_bias) begin
            model_tracks++;
            if (model_tracks == 2) model_clamp = 1'b0;
        end
    end

    always @(negedge clk) begin
        if (model_bias && !model_clamp) begin
            model_holds++;
            if (model_holds == 2) model_ready = 1'b1;
        end
    end

    // output edges
    always @(negedge clamp) clamp_fall = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    // compare after every input or clock event
    always @(clk or reset_n or enable) begin
        #1;
        if (watching) begin
            check(bias_en === model_bias, "bias_en differs from the model");
            check(clamp === model_clamp, "clamp differs from the model");
            check(ready === model_ready, "ready differs from the model");
        end
    end

    // unknown outputs, at every change and every 100 ns
    always @(bias_en or clamp or ready) begin
        if (watching) check(!unknown({bias_en, clamp, ready}), "unknown output");
    end

    always begin
        #100;
        if (watching) check(!unknown({bias_en, clamp, ready}), "unknown output");
    end

    task automatic power_down_now(input string what);
        #0.001;
        check(bias_en === 1'b0, {what, ": bias_en not low at once"});
        check(clamp === 1'b1, {what, ": clamp not high at once"});
        check(ready === 1'b0, {what, ": ready not low at once"});
    endtask

    task automatic wait_tracks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_holds(input int count);
        repeat (count) @(negedge clk);
    endtask

    // a complete wake-up from power-down: enable rises offset ns from the next track edge
    // (negative = before it), then clamp and ready are timed against that edge
    task automatic wake(input realtime offset);
        realtime edge_time;
        realtime rise_time;
        realtime first_track;

        @(negedge clk);
        edge_time = $realtime + HOLD;
        clamp_fall = -1;
        ready_rise = -1;
        #(HOLD + offset);
        enable = 1'b1;
        rise_time = $realtime;
        #0.001;
        check(bias_en === 1'b1, "bias_en not high with enable");
        check(clamp === 1'b1 && ready === 1'b0, "clamp or ready moved with enable");
        first_track = offset < 0 ? edge_time : edge_time + PERIOD;

        wait_tracks(2);
        #0.001;
        check(clamp_fall == first_track + PERIOD, $sformatf("clamp fell at %0t, expected %0t", clamp_fall, first_track + PERIOD));
        check(ready === 1'b0, "ready high at the clamp release");

        wait_holds(1);
        #0.001;
        check(ready === 1'b0, "ready high at the first hold edge after the release");
        wait_holds(1);
        #0.001;
        check(ready_rise == first_track + PERIOD + TRACK + PERIOD,
              $sformatf("ready rose at %0t, expected %0t", ready_rise, first_track + PERIOD + TRACK + PERIOD));
        check(bias_en === 1'b1 && clamp === 1'b0 && ready === 1'b1, "not awake after the second hold edge");
    endtask

    task automatic settle_awake(input int periods);
        repeat (periods) begin
            @(posedge clk);
            #1;
            check(bias_en === 1'b1 && clamp === 1'b0 && ready === 1'b1, "awake outputs moved");
        end
    endtask

    task automatic sleep();
        @(negedge clk);
        #500;
        enable = 1'b0;
        power_down_now("enable low");
        #PERIOD;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up with unknown inputs, then reset
        #10;
        clock_on = 1;
        #20;
        scenario = "reset";
        reset_n = 1'b0;
        #0.001;
        check(!unknown({bias_en, clamp, ready}), "unknown output after reset");
        check(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0, "not in power-down after reset");
        watching = 1;
        #(3 * PERIOD);
        enable = 1'b1;
        #(3 * PERIOD);
        check(bias_en === 1'b0 && clamp === 1'b1 && ready === 1'b0, "woke while reset_n low");
        enable = 1'b0;
        #PERIOD;
        reset_n = 1'b1;
        #(2 * PERIOD);

        // wake-up timing at both sides of the track edge
        scenario = "wake just before a track edge";
        wake(-5);
        settle_awake(3);
        sleep();

        scenario = "wake just after a track edge";
        wake(5);
        settle_awake(3);
        sleep();

        scenario = "wake far from the edges";
        wake(-1500);
        settle_awake(2);
        sleep();

        // enable glitches shorter than a period: over a track edge, over a hold edge, at a track edge
        scenario = "glitch over a track edge";
        @(negedge clk);
        #(HOLD - 500);
        enable = 1'b1;
        #2000;
        enable = 1'b0;
        power_down_now("glitch end");
        #(4 * PERIOD);

        scenario = "glitch over a hold edge";
        @(posedge clk);
        #500;
        enable = 1'b1;
        #3800;
        enable = 1'b0;
        power_down_now("glitch end");
        #(4 * PERIOD);

        scenario = "short glitch at a track edge";
        @(negedge clk);
        #(HOLD - 2);
        enable = 1'b1;
        #4;
        enable = 1'b0;
        power_down_now("glitch end");
        #(4 * PERIOD);

        scenario = "wake after the glitches";
        wake(-5);
        sleep();

        // enable dropped at each step of the wake-up
        scenario = "enable dropped before the clamp release";
        @(negedge clk);
        #1000;
        enable = 1'b1;
        wait_tracks(1);
        #200;
        enable = 1'b0;
        power_down_now("drop before release");
        #(2 * PERIOD);

        scenario = "enable dropped after the clamp release";
        @(negedge clk);
        #1000;
        enable = 1'b1;
        wait_tracks(2);
        wait_holds(1);
        #1000;
        check(clamp === 1'b0 && ready === 1'b0, "not between release and ready");
        enable = 1'b0;
        power_down_now("drop after release");
        #(2 * PERIOD);

        scenario = "enable dropped just before ready";
        @(negedge clk);
        #1000;
        enable = 1'b1;
        wait_tracks(2);
        wait_holds(1);
        @(posedge clk);
        #(TRACK - 1);
        enable = 1'b0;
        power_down_now("drop before ready");
        #(3 * PERIOD);
        check(ready === 1'b0, "ready after the drop");

        scenario = "wake after the drops";
        wake(5);
        settle_awake(2);

        // reset_n pulses while awake and during a wake-up
        scenario = "reset_n pulse while awake";
        @(negedge clk);
        #700;
        reset_n = 1'b0;
        power_down_now("reset_n low");
        #100;
        reset_n = 1'b1;
        #0.001;
        check(bias_en === 1'b1 && clamp === 1'b1 && ready === 1'b0, "not waking after the reset_n pulse");
        clamp_fall = -1;
        ready_rise = -1;
        @(posedge clk);
        #1;
        check(clamp === 1'b1, "clamp released at the first track edge after reset");
        @(posedge clk);
        #1;
        check(clamp_fall == track_time, "clamp not released at the second track edge after reset");
        wait_holds(2);
        #1;
        check(ready_rise == hold_time, "ready not raised at the second hold edge after the release");
        settle_awake(2);

        scenario = "reset_n pulse during the wake-up";
        sleep();
        @(negedge clk);
        #100;
        enable = 1'b1;
        wait_tracks(2);
        #300;
        reset_n = 1'b0;
        power_down_now("reset_n low");
        #50;
        reset_n = 1'b1;
        #(3 * PERIOD);
        sleep();

        scenario = "wake after reset_n pulses";
        wake(-5);
        sleep();

        // clock stopped in hold after the release, then restarted
        scenario = "clock stopped in hold";
        @(negedge clk);
        #100;
        enable = 1'b1;
        wait_tracks(2);
        wait_holds(1);
        #100;
        clock_on = 0;
        #(10 * PERIOD);
        check(clk === 1'b0, "clock not stopped low");
        check(clamp === 1'b0 && ready === 1'b0, "ready while the clock is stopped in hold");
        ready_rise = -1;
        clock_on = 1;
        wait_tracks(1);
        #1;
        check(ready === 1'b0, "ready at the restart track edge");
        wait_holds(1);
        #1;
        check(ready === 1'b1 && ready_rise == hold_time, "ready not at the second hold edge, counted across the stop");
        sleep();

        // clock stopped in track before the release, then restarted
        scenario = "clock stopped in track";
        @(posedge clk);
        #100;
        clock_on = 0;
        #1000;
        check(clk === 1'b1, "clock not stopped high");
        enable = 1'b1;
        #(10 * PERIOD);
        check(bias_en === 1'b1 && clamp === 1'b1 && ready === 1'b0, "moved while the clock is stopped in track");
        clamp_fall = -1;
        clock_on = 1;
        wait_holds(1);
        #1;
        check(clamp === 1'b1 && ready === 1'b0, "moved at the restart hold edge");
        wait_tracks(1);
        #1;
        check(clamp === 1'b1, "clamp released at the first track edge after the restart");
        wait_tracks(1);
        #1;
        check(clamp_fall == track_time, "clamp not released at the second track edge after the restart");
        ready_rise = -1;
        wait_holds(2);
        #1;
        check(ready_rise == hold_time, "ready not at the second hold edge after the release");

        // clock stopped in track while awake, with enable dropped during the stop
        scenario = "clock stopped while awake";
        @(posedge clk);
        #100;
        clock_on = 0;
        #(5 * PERIOD);
        check(bias_en === 1'b1 && clamp === 1'b0 && ready === 1'b1, "awake outputs moved while stopped");
        enable = 1'b0;
        power_down_now("enable low, clock stopped");
        #PERIOD;
        clock_on = 1;
        #(3 * PERIOD);

        scenario = "wake after the clock stops";
        wake(5);
        sleep();

        watching = 0;
        check(track_edges > 100 && hold_edges > 100, "too few clock edges");
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog in simulated time
    initial begin
        #5ms;
        failures++;
        $display("FAIL %t: watchdog, the test did not finish", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
