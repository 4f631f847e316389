`timescale 1ns / 1ps

module hinco_seq_tb;

    localparam int EDGE_LIMIT = 40000;
    localparam int SHOWN_FAILURES = 40;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic [3:0] wait_cycles = 4'd0;
    wire        core_pd, buf_pd, kick, buf_en, ready;

    realtime period = 10.0;
    realtime last_fall = 0.0;
    realtime ready_rise = 0.0;
    int      edges = 0;
    int      seed = 20261;
    int      passed = 0;
    int      failed = 0;

    hinco_seq dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .en(en), .wait_cycles(wait_cycles),
        .core_pd(core_pd), .buf_pd(buf_pd), .kick(kick), .buf_en(buf_en), .ready(ready)
    );

    always #(period / 2) ref_clk = ~ref_clk;

    always @(posedge ready) ready_rise = $realtime;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            if (failed <= SHOWN_FAILURES)
                $display("FAIL at %0.3f ns, edge %0d: %s", $realtime, edges, message);
        end
    endtask

    // reference model
    // The model samples en on every falling reference edge as if the clock
    // were never gated, and counts the edges since release.
    localparam int POWER_DOWN = 0, SYNCHRONISING = 1, COUNTING = 2, READY = 3;

    logic model_meta = 1'b0;
    logic model_sync = 1'b0;
    logic model_awake = 1'b0;
    int   model_since = 0;
    int   model_cycles = 1;

    int resets_in[4] = '{0, 0, 0, 0};
    int wakes_completed = 0;
    int wakes_cut = 0;

    function automatic int model_state();
        if (model_awake)
            return (model_since >= model_cycles) ? READY : COUNTING;
        return (model_meta || model_sync) ? SYNCHRONISING : POWER_DOWN;
    endfunction

    // {core_pd, buf_pd, kick, buf_en, ready}
    function automatic logic [4:0] model_outputs();
        logic done;
        done = model_awake && model_since >= model_cycles;
        return {!model_awake, !model_awake, model_awake && !done, done, done};
    endfunction

    always @(negedge ref_clk) begin
        last_fall = $realtime;
        edges++;
        if (rst_n) begin
            if (!model_sync) begin
                if (model_state() == COUNTING)
                    wakes_cut++;
                model_awake = 1'b0;
            end else if (!model_awake) begin
                model_awake = 1'b1;
                model_since = 0;
                model_cycles = (wait_cycles == 4'd0) ? 1 : int'(wait_cycles);
            end else if (model_since < model_cycles) begin
                model_since++;
                if (model_since == model_cycles)
                    wakes_completed++;
            end
            model_sync = model_meta;
            model_meta = en;
        end
    end

    always @(negedge rst_n) begin
        resets_in[model_state()]++;
        model_meta = 1'b0;
        model_sync = 1'b0;
        model_awake = 1'b0;
    end

    // output comparison
    function automatic string output_name(input int index);
        case (index)
            4: return "core_pd";
            3: return "buf_pd";
            2: return "kick";
            1: return "buf_en";
            default: return "ready";
        endcase
    endfunction

    task automatic compare(input string moment);
        logic [4:0] expected;
        logic [4:0] seen;
        expected = model_outputs();
        seen = {core_pd, buf_pd, kick, buf_en, ready};
        for (int index = 4; index >= 0; index--)
            check(seen[index] === expected[index],
                  $sformatf("%s: %s is %b, expected %b", moment, output_name(index),
                            seen[index], expected[index]));
    endtask

    always @(negedge ref_clk) begin
        #(period / 20);
        compare("after the falling edge");
    end

    always @(posedge ref_clk) compare("at the rising edge");

    always @(negedge ref_clk)
        if (edges > EDGE_LIMIT) begin
            $display("FAIL: more than %0d reference edges", EDGE_LIMIT);
            $display("%0d passed, %0d failed", passed, failed + 1);
            $finish(0);
        end

    // stimulus steps
    function automatic int draw(input int low, input int high);
        return low + int'({$random(seed)} % (high - low + 1));
    endfunction

    // a point of the cycle clear of both edges and of the checks
    function automatic real inside_cycle();
        int permille;
        permille = draw(200, 700);
        return ((permille > 450) ? permille + 100 : permille) / 1000.0;
    endfunction

    task automatic after_edge(input real fraction);
        @(negedge ref_clk);
        #(fraction * period);
    endtask

    task automatic sleep();
        after_edge(0.3);
        en = 1'b0;
        repeat (4) @(negedge ref_clk);
        #(period / 10);
        check(model_state() == POWER_DOWN, "not asleep before the next case");
    endtask

    task automatic set_period(input realtime value);
        after_edge(0.3);
        period = value;
        repeat (2) @(negedge ref_clk);
    endtask

    task automatic assert_reset();
        rst_n = 1'b0;
        #0.01;
        compare("just after rst_n fell");
    endtask

    // exact edges of release, ready and turn-off
    task automatic ready_edge(input realtime value, input int wait_value);
        string name;
        int start;
        int cycles;
        name = $sformatf("wait %0d at %0.0f MHz", wait_value, 1000.0 / value);
        cycles = (wait_value == 0) ? 1 : wait_value;
        set_period(value);
        after_edge(0.3);
        wait_cycles = wait_value;

        after_edge(inside_cycle());
        en = 1'b1;
        start = edges;
        while (!ready && edges - start < cycles + 6) begin
            @(negedge ref_clk);
            #(period / 20);
            if (edges - start == 2)
                check(core_pd && !kick, {name, ": released before the third edge"});
            if (edges - start == 3)
                check(!core_pd && !buf_pd && kick, {name, ": not released on the third edge"});
        end
        check(ready && buf_en && !kick, {name, ": ready, buf_en and kick not set together"});
        check(edges - start == cycles + 3,
              $sformatf("%s: ready on edge %0d after en rose, expected %0d",
                        name, edges - start, cycles + 3));
        check(ready_rise == last_fall, {name, ": ready rose away from the falling edge"});

        after_edge(inside_cycle());
        en = 1'b0;
        start = edges;
        repeat (2) begin
            @(negedge ref_clk);
            #(period / 20);
            check(ready && !core_pd, $sformatf("%s: asleep on edge %0d after en fell", name, edges - start));
        end
        @(negedge ref_clk);
        #(period / 20);
        check(core_pd && buf_pd && !kick && !buf_en && !ready,
              {name, ": outputs not at power-down on the third edge after en fell"});
        sleep();
    endtask

    // rst_n asserted in one state for some edges, released mid-cycle with en still high
    task automatic reset_case(input string name, input int edges_with_en, input int state,
                              input int edges_in_reset);
        int start;
        after_edge(0.3);
        wait_cycles = 4'd6;
        if (edges_with_en > 0) begin
            en = 1'b1;
            repeat (edges_with_en) @(negedge ref_clk);
        end
        #(period * 0.3);
        check(model_state() == state, {name, ": reset case not in its state"});
        assert_reset();
        if (edges_in_reset == 0) begin
            #(period * 0.3);
        end else begin
            repeat (edges_in_reset) @(negedge ref_clk);
            #(period * 0.6);
        end
        rst_n = 1'b1;

        en = 1'b1;
        start = edges;
        while (!ready && edges - start < 15) begin
            @(negedge ref_clk);
            #(period / 20);
        end
        check(edges - start == 9, $sformatf("%s: ready on edge %0d after release, expected 9",
                                            name, edges - start));
        sleep();
    endtask

    // en moving close to the falling edge, the clock gate passing a runt first pulse
    task automatic runt_cases();
        @(posedge ref_clk);
        #(period / 2 - 0.02);
        en = 1'b1;
        repeat (12) @(negedge ref_clk);
        @(posedge ref_clk);
        #(period / 2 - 0.02);
        en = 1'b0;
        repeat (5) @(negedge ref_clk);

        #0.02;
        en = 1'b1;
        repeat (12) @(negedge ref_clk);
        #0.02;
        en = 1'b0;
        repeat (5) @(negedge ref_clk);

        // one-edge and two-edge pulses, then a runt wake behind each
        for (int width = 1; width <= 2; width++) begin
            after_edge(0.3);
            en = 1'b1;
            repeat (width - 1) @(negedge ref_clk);
            after_edge(0.3);
            en = 1'b0;
            repeat (2) @(negedge ref_clk);
            @(posedge ref_clk);
            #(period / 2 - 0.02);
            en = 1'b1;
            repeat (12) @(negedge ref_clk);
            sleep();
        end

        // pulses that see no falling edge, in either phase
        after_edge(0.1);
        en = 1'b1;
        #(period * 0.2);
        en = 1'b0;
        @(posedge ref_clk);
        #(period * 0.1);
        en = 1'b1;
        #(period * 0.2);
        en = 1'b0;
        repeat (4) @(negedge ref_clk);
        #(period / 10);
        check(model_state() == POWER_DOWN, "a pulse between edges woke the model");
    endtask

    // en toggled during the wake-up
    task automatic toggle_during_wake();
        after_edge(0.3);
        wait_cycles = 4'd15;
        en = 1'b1;
        repeat (8) @(negedge ref_clk);
        after_edge(0.6);
        en = 1'b0;
        after_edge(0.6);
        en = 1'b1;
        @(negedge ref_clk);
        after_edge(0.6);
        en = 1'b0;
        after_edge(0.6);
        en = 1'b1;
        repeat (20) @(negedge ref_clk);
        after_edge(0.4);
        en = 1'b0;
        after_edge(0.4);
        en = 1'b1;
        after_edge(0.4);
        en = 1'b0;
        repeat (3) @(negedge ref_clk);
        after_edge(0.4);
        en = 1'b1;
        repeat (8) @(negedge ref_clk);
        sleep();
    endtask

    // random en, rst_n and wait_cycles, one change point a cycle
    task automatic random_run(input realtime value, input int cycles);
        int en_hold;
        int reset_hold;
        real fraction;
        set_period(value);
        en_hold = 0;
        reset_hold = 0;
        repeat (cycles) begin
            fraction = inside_cycle();
            after_edge(fraction);

            if (!en && model_state() == POWER_DOWN && draw(0, 3) == 0)
                wait_cycles = draw(0, 15);

            if (reset_hold > 0) begin
                reset_hold--;
                if (reset_hold == 0)
                    rst_n = 1'b1;
            end else if (draw(1, 40) == 1) begin
                assert_reset();
                if (draw(0, 1) == 0) begin
                    #(period * 0.04);
                    rst_n = 1'b1;
                end else begin
                    reset_hold = draw(1, 3);
                end
            end

            if (en_hold > 0) begin
                en_hold--;
            end else begin
                en = !en;
                en_hold = (draw(0, 9) < 4) ? draw(0, 3) : draw(4, 24);
            end
        end
        after_edge(0.3);
        rst_n = 1'b1;
        sleep();
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        #1 rst_n = 1'b0;
        #(period * 1.2);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);

        ready_edge(100.0, 0);
        ready_edge(100.0, 1);
        ready_edge(100.0, 15);
        ready_edge(10.0, 0);
        ready_edge(10.0, 1);
        ready_edge(10.0, 15);

        reset_case("reset in power-down", 0, POWER_DOWN, 1);
        reset_case("reset while synchronising", 1, SYNCHRONISING, 2);
        reset_case("reset while counting", 5, COUNTING, 1);
        reset_case("reset when ready", 12, READY, 3);
        reset_case("reset pulse between edges while counting", 4, COUNTING, 0);
        reset_case("reset pulse between edges when ready", 10, READY, 0);

        runt_cases();
        toggle_during_wake();

        set_period(100.0);
        runt_cases();

        random_run(10.0, 6000);
        random_run(100.0, 1500);
        random_run(37.0, 1500);

        for (int state = POWER_DOWN; state <= READY; state++)
            check(resets_in[state] >= 2, $sformatf("rst_n fell in state %0d only %0d times",
                                                    state, resets_in[state]));
        check(wakes_completed >= 50, $sformatf("only %0d wake-ups reached ready", wakes_completed));
        check(wakes_cut >= 20, $sformatf("en fell during only %0d wake-ups", wakes_cut));
        $display("%0d wake-ups completed, %0d cut short, resets by state %0d %0d %0d %0d",
                 wakes_completed, wakes_cut, resets_in[0], resets_in[1], resets_in[2], resets_in[3]);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
