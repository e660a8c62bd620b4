// Self-checking testbench of lna_ctrl at one clock (+clock_khz=N), against an event-level reference

`timescale 1ns / 1ps

module lna_ctrl_tb;

    localparam int unsigned UNMUTE_CYCLES = 8;
    localparam int unsigned SETTLE_DEFAULT = 208;
    localparam int unsigned SETTLE_LIMIT = 4000;
    localparam int unsigned CYCLE_LIMIT = 20000;
    localparam int unsigned REPORTED_PER_CASE = 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       gain_step = 1'b0;
    logic [9:0] settle = 10'(SETTLE_DEFAULT);
    logic       en, mute, byp, byp_n, ready;

    lna_ctrl #(.UNMUTE_CYCLES(UNMUTE_CYCLES)) dut (.*);

    int    clock_khz;
    real   period;
    string clock_name;
    string case_name = "reset";
    int    failures = 0;
    int    case_start = 0;
    int    cases = 0;

    function automatic void fail(input string what);
        if (failures - case_start < REPORTED_PER_CASE)
            $display("failure in %s at %s, %0.3f ns: %s", case_name, clock_name, $realtime, what);
        failures++;
    endfunction

    // reference: the request as the logic sees it, two edges after the pin
    logic [1:0] samples;
    logic       request_seen;

    always @(posedge clk) samples <= {samples[0], gain_step};
    assign request_seen = samples[1];

    // reference: outputs as events
    logic model_en, model_mute, model_byp, model_ready;

    always begin : reference
        {model_en, model_mute, model_byp, model_ready} = 4'b0110;
        wait (rst_n === 1'b1);
        repeat (3) @(posedge clk);
        forever begin
            model_en = 1'b1;
            model_ready = 1'b0;
            repeat (settle + 1) @(posedge clk);
            model_byp = 1'b0;
            @(posedge clk);
            model_mute = 1'b0;
            repeat (UNMUTE_CYCLES + 1) @(posedge clk);
            model_ready = 1'b1;
            do @(posedge clk); while (request_seen !== 1'b1);

            model_mute = 1'b1;
            model_ready = 1'b0;
            @(posedge clk);
            model_byp = 1'b1;
            @(posedge clk);
            model_en = 1'b0;
            model_ready = 1'b1;
            do @(posedge clk); while (request_seen !== 1'b0);
        end
    end

    always @(negedge rst_n) disable reference;

    // every output against the reference, once a cycle
    always @(negedge clk)
        if ({en, mute, byp, byp_n, ready} !== {model_en, model_mute, model_byp, !model_byp, model_ready})
            fail($sformatf("en mute byp byp_n ready = %b %b %b %b %b, expected %b %b %b %b %b",
                en, mute, byp, byp_n, ready, model_en, model_mute, model_byp, !model_byp, model_ready));

    // forbidden states, on any output change
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the unknown
    // test is a reduction instead
    task automatic check_outputs();
        if ((^{en, mute, byp, byp_n, ready}) === 1'bx)
            fail($sformatf("unknown output, en mute byp byp_n ready = %b %b %b %b %b", en, mute, byp, byp_n, ready));
        else begin
            if (byp && !mute) fail("bypass closed with mute released");
            if (!en && !byp) fail("amplifier off with bypass open");
            if (byp_n == byp) fail("byp_n equals byp");
        end
    endtask

    // Checked 1 ps after the change, because the outputs of one edge land in separate delta cycles and
    // would otherwise show passing mixtures of the old and new state.
    always @(en, mute, byp, byp_n, ready) begin
        #0.001;
        check_outputs();
    end

    int unsigned cycles_run = 0;

    always @(posedge clk) begin
        cycles_run++;
        if (cycles_run > CYCLE_LIMIT) begin
            $display("error: %0d cycles run without finishing", CYCLE_LIMIT);
            $finish(0);
        end
    end

    // stimulus steps
    task automatic after_edge(input real fraction);
        @(posedge clk);
        #(fraction * period);
    endtask

    task automatic cycles(input int unsigned count);
        repeat (count) @(posedge clk);
    endtask

    task automatic request(input logic level, input real fraction);
        after_edge(fraction);
        gain_step = level;
    endtask

    task automatic pulse(input logic level, input real start, input real length);
        after_edge(start);
        gain_step = level;
        #(length * period);
        gain_step = !level;
    endtask

    task automatic expect_reset_state();
        #0.001;
        if ({en, mute, byp, byp_n, ready} !== 5'b01100)
            fail($sformatf("not in reset at once, en mute byp byp_n ready = %b %b %b %b %b", en, mute, byp, byp_n, ready));
    endtask

    task automatic reset_for(input int unsigned held, input real assert_at, input real release_at);
        after_edge(assert_at);
        rst_n = 1'b0;
        expect_reset_state();
        cycles(held);
        after_edge(release_at);
        rst_n = 1'b1;
    endtask

    // Waits on the reference, not on the logic, so that a broken design cannot stall the run
    task automatic settled(input logic bypass);
        int unsigned waited = 0;
        while (!(model_ready === 1'b1 && model_byp === bypass) && waited <= SETTLE_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        if (waited > SETTLE_LIMIT) fail("testbench: reference never settled");
    endtask

    // stimulus sanity: the case reached the mode it was written for
    task automatic expect_mode(input logic bypass, input string when);
        @(negedge clk);
        if (!(model_ready === 1'b1 && model_byp === bypass))
            fail($sformatf("testbench: reference not settled in %s %s", bypass ? "bypass" : "high gain", when));
    endtask

    task automatic start_case(input string name, input logic [9:0] wait_cycles);
        case_name = name;
        case_start = failures;
        settle = wait_cycles;
        gain_step = 1'b0;
    endtask

    task automatic finish_case();
        cycles(4);
        $display("case %s at %s: failures %0d", case_name, clock_name, failures - case_start);
        cases++;
    endtask

    // reset state from time 0, and reset in the middle of each sequence
    task automatic reset_case();
        start_case("reset", 10'd12);
        expect_reset_state();
        #(3.3 * period);
        expect_reset_state();
        after_edge(0.41);
        rst_n = 1'b1;

        cycles(6);
        reset_for(2, 0.23, 0.77);
        cycles(20);
        reset_for(1, 0.68, 0.12);
        settled(1'b0);

        request(1'b1, 0.64);
        cycles(3);
        reset_for(2, 0.55, 0.35);
        settled(1'b0);
        settled(1'b1);

        // reset pulse shorter than a cycle, between edges
        after_edge(0.2);
        rst_n = 1'b0;
        expect_reset_state();
        #(0.5 * period);
        rst_n = 1'b1;
        settled(1'b0);
        settled(1'b1);

        reset_for(3, 0.9, 0.05);
        request(1'b0, 0.33);
        settled(1'b0);
        finish_case();
    endtask

    task automatic to_bypass_case();
        start_case("to_bypass", 10'(SETTLE_DEFAULT));
        reset_for(2, 0.37, 0.61);
        settled(1'b0);
        request(1'b1, 0.29);
        settled(1'b1);
        finish_case();
    endtask

    task automatic to_high_gain_case();
        start_case("to_high_gain", 10'(SETTLE_DEFAULT));
        reset_for(2, 0.52, 0.14);
        settled(1'b0);
        request(1'b1, 0.71);
        settled(1'b1);
        request(1'b0, 0.18);
        settled(1'b0);
        finish_case();
    endtask

    // request to high gain given while the sequence to bypass runs
    task automatic toggle_during_bypass_case();
        start_case("toggle_during_bypass", 10'd40);
        reset_for(2, 0.37, 0.61);
        settled(1'b0);

        // sampled on one edge only, so the logic sees it withdrawn halfway through the sequence
        request(1'b1, 0.85);
        request(1'b0, 0.44);
        settled(1'b1);
        settled(1'b0);

        // sampled on two edges, seen withdrawn on the edge that ends the sequence
        request(1'b1, 0.85);
        cycles(1);
        request(1'b0, 0.44);
        settled(1'b1);
        settled(1'b0);

        // withdrawn after mute rises
        request(1'b1, 0.26);
        cycles(2);
        request(1'b0, 0.47);
        settled(1'b1);
        settled(1'b0);
        finish_case();
    endtask

    // request to bypass given, and a pulse given and withdrawn, while the sequence to high gain runs
    task automatic toggle_during_high_gain_case();
        start_case("toggle_during_high_gain", 10'd40);
        reset_for(2, 0.37, 0.61);
        settled(1'b0);
        request(1'b1, 0.5);
        settled(1'b1);

        request(1'b0, 0.47);
        cycles(20);
        request(1'b1, 0.12);
        settled(1'b0);
        settled(1'b1);

        request(1'b0, 0.58);
        cycles(30);
        request(1'b1, 0.9);
        cycles(5);
        request(1'b0, 0.3);
        settled(1'b0);
        cycles(60);
        expect_mode(1'b0, "after the pulse during the sequence");
        finish_case();
    endtask

    // pulses shorter than a cycle that cover a rising edge, in each mode
    task automatic pulse_across_edge_case();
        start_case("pulse_across_edge", 10'd30);
        reset_for(2, 0.37, 0.61);
        settled(1'b0);

        pulse(1'b1, 0.7, 0.5);
        settled(1'b1);
        settled(1'b0);
        pulse(1'b1, 0.95, 0.1);
        settled(1'b1);
        settled(1'b0);

        request(1'b1, 0.4);
        settled(1'b1);
        pulse(1'b0, 0.66, 0.6);
        settled(1'b0);
        settled(1'b1);
        finish_case();
    endtask

    // pulses shorter than a cycle between two rising edges, in each mode; no sequence may start
    task automatic pulse_between_edges_case();
        start_case("pulse_between_edges", 10'd30);
        reset_for(2, 0.37, 0.61);
        settled(1'b0);

        pulse(1'b1, 0.2, 0.6);
        cycles(10);
        expect_mode(1'b0, "after a high pulse between edges");

        request(1'b1, 0.4);
        settled(1'b1);
        pulse(1'b0, 0.05, 0.9);
        cycles(10);
        expect_mode(1'b1, "after a low pulse between edges");
        finish_case();
    endtask

    task automatic settle_case(input string name, input logic [9:0] wait_cycles);
        start_case(name, wait_cycles);
        reset_for(2, 0.81, 0.27);
        settled(1'b0);
        request(1'b1, 0.15);
        settled(1'b1);
        request(1'b0, 0.93);
        settled(1'b0);
        finish_case();
    endtask

    // Reset is driven after #0, when every flop of the logic is waiting for its falling edge. An
    // initializer on the declaration makes no edge, and the outputs would stay unknown until the first
    // clock.
    initial begin
        #0 rst_n = 1'b0;
        if (!$value$plusargs("clock_khz=%d", clock_khz) || clock_khz <= 0) begin
            $display("error: no +clock_khz");
            $finish(0);
        end
        period = 1.0e6 / clock_khz;
        clock_name = $sformatf("%0.1f MHz", clock_khz / 1000.0);
        fork
            forever #(period / 2) clk = !clk;
        join_none

        reset_case();
        to_bypass_case();
        to_high_gain_case();
        toggle_during_bypass_case();
        toggle_during_high_gain_case();
        pulse_across_edge_case();
        pulse_between_edges_case();
        settle_case("settle_zero", 10'd0);
        settle_case("settle_maximum", 10'd1023);

        $display("total at %s: failures %0d, cases %0d", clock_name, failures, cases);
        $finish(0);
    end

endmodule
