`timescale 1ns / 1ps

module hinco_seq_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int  TRIALS = 40;
    localparam int  SHOWN_UNKNOWN = 40;

    // every input starts undriven
    logic       ref_clk = 1'bz;
    logic       rst_n = 1'bz;
    logic       en = 1'bz;
    logic [3:0] wait_cycles = 4'bzzzz;
    wire        core_pd, buf_pd, kick, buf_en, ready;

    logic run_clock = 1'b0;
    int   seed = 5;
    int   known = 0;
    int   unknown = 0;
    int   unknown_before = 0;

    hinco_seq dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .en(en), .wait_cycles(wait_cycles),
        .core_pd(core_pd), .buf_pd(buf_pd), .kick(kick), .buf_en(buf_en), .ready(ready)
    );

    always begin
        #(PERIOD / 2);
        if (run_clock)
            ref_clk = (ref_clk === 1'b1) ? 1'b0 : 1'b1;
    end

    function automatic int draw(input int low, input int high);
        return low + int'({$random(seed)} % (high - low + 1));
    endfunction

    function automatic logic level();
        case (draw(0, 3))
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic count_outputs(input string moment);
        logic [4:0] seen;
        seen = {core_pd, buf_pd, kick, buf_en, ready};
        for (int index = 4; index >= 0; index--) begin
            if (seen[index] === 1'b0 || seen[index] === 1'b1) begin
                known++;
            end else begin
                unknown++;
                if (unknown <= SHOWN_UNKNOWN)
                    $display("UNKNOWN at %0.3f ns: %s, outputs %b (core_pd buf_pd kick buf_en ready)",
                             $realtime, moment, seen);
            end
        end
    endtask

    // random inputs, 0, 1, x or z, with the clock running or held at one of them
    task automatic scramble(input int cycles, input bit move_reset);
        repeat (cycles) begin
            #(PERIOD * draw(1, 9) / 10.0);
            en = level();
            wait_cycles = {level(), level(), level(), level()};
            if (move_reset && draw(0, 4) == 0)
                rst_n = level();
            if (draw(0, 5) == 0) begin
                run_clock = !run_clock;
                if (!run_clock)
                    ref_clk = level();
            end
        end
    endtask

    // rst_n asserted with the inputs left as they are, then released mid-cycle with en low
    task automatic reset_and_release(input string name);
        logic [4:0] seen;
        seen = {core_pd, buf_pd, kick, buf_en, ready};
        for (int index = 0; index < 5; index++)
            if (seen[index] !== 1'b0 && seen[index] !== 1'b1)
                unknown_before++;
        rst_n = 1'b0;
        #0.1;
        count_outputs({name, ", just after rst_n fell"});
        scramble(draw(1, 6), 1'b0);
        count_outputs({name, ", rst_n held with random inputs"});

        en = 1'b0;
        run_clock = 1'b1;
        repeat (2) @(negedge ref_clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge ref_clk);
            #1;
            count_outputs({name, ", after release with en low"});
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        #(PERIOD * 3);
        reset_and_release("undriven inputs");

        for (int trial = 1; trial <= TRIALS; trial++) begin
            // a short wake-up sometimes, so that reset also meets awake flops
            if (draw(0, 2) == 0) begin
                wait_cycles = draw(0, 15);
                en = 1'b1;
                repeat (draw(1, 20)) @(negedge ref_clk);
                #(PERIOD * 0.3);
            end
            scramble(draw(1, 12), 1'b1);
            reset_and_release($sformatf("trial %0d", trial));
        end

        // a run that never met an unknown output has tested nothing
        $display("%0d outputs unknown before reset", unknown_before);
        if (unknown_before == 0) begin
            $display("FAIL: no output was unknown before reset");
            $finish(0);
        end
        $display("%0d passed, %0d failed", known, unknown);
        $finish(0);
    end

endmodule
