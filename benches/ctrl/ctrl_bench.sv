// ibahold_ctrl testbench

`timescale 1ns / 1ps

module ctrl_bench;

    localparam real FAST_PERIOD = 200.0;
    localparam real SLOW_PERIOD = 1000.0;
    localparam int HOLDOFF = 32;
    localparam int RANDOM_STEPS = 20000;
    localparam bit [31:0] SEED = 32'h1b5e_a11d;
    localparam int REPORTED_MISMATCHES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic speed = 1'b0;
    logic fast;
    logic ready;

    ibahold_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .speed(speed),
        .fast (fast),
        .ready(ready)
    );

    // clock, whose half period changes only at an edge
    real half_period = SLOW_PERIOD / 2.0;
    real next_half_period = SLOW_PERIOD / 2.0;

    initial begin
        forever begin
            half_period = next_half_period;
            #(half_period) clk = ~clk;
        end
    end

    // reference model
    // The model keeps every speed sample since reset and derives the outputs from that
    // history: the mode follows the sample taken two rising edges earlier, and ready
    // needs HOLDOFF rising edges since the last mode change with no newer sample waiting.
    int edges;
    int change_edge;
    bit samples[int];

    function automatic bit sample_at(int edge_index);
        if (edge_index <= 0 || !samples.exists(edge_index)) return 1'b0;
        return samples[edge_index];
    endfunction

    function automatic bit expected_fast();
        return sample_at(edges - 2);
    endfunction

    function automatic bit expected_pending();
        return sample_at(edges - 1) != sample_at(edges - 2);
    endfunction

    function automatic bit expected_ready();
        return (edges - change_edge >= HOLDOFF) && !expected_pending();
    endfunction

    // coverage of the model
    int mode_changes;
    int ready_rises;
    int resets_during_holdoff;
    int resets_with_pending;
    int samples_at_update;
    int changes_before_holdoff;

    always @(negedge rst_n) begin
        if (edges - change_edge < HOLDOFF && edges > 0) resets_during_holdoff++;
        if (expected_pending()) resets_with_pending++;
        edges = 0;
        change_edge = 0;
        samples.delete();
    end

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            bit was_ready;
            was_ready = expected_ready();
            edges++;
            samples[edges] = speed;
            if (sample_at(edges - 2) != sample_at(edges - 3)) begin
                if (edges - change_edge < HOLDOFF) changes_before_holdoff++;
                change_edge = edges;
                mode_changes++;
                if (sample_at(edges) != sample_at(edges - 1)) samples_at_update++;
            end
            if (!was_ready && expected_ready()) ready_rises++;
        end
    end

    // checks
    int checks;
    int failures;
    string sequence_name = "none";

    task automatic check(string when);
        bit want_fast;
        bit want_ready;
        want_fast = (rst_n === 1'b1) ? expected_fast() : 1'b0;
        want_ready = (rst_n === 1'b1) ? expected_ready() : 1'b0;
        checks += 2;
        if (fast !== want_fast) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch: %s, %0t ps, %s, edge %0d: fast %b, model %b",
                         sequence_name, $time, when, edges, fast, want_fast);
        end
        if (ready !== want_ready) begin
            failures++;
            if (failures <= REPORTED_MISMATCHES)
                $display("mismatch: %s, %0t ps, %s, edge %0d: ready %b, model %b",
                         sequence_name, $time, when, edges, ready, want_ready);
        end
    endtask

    always @(posedge clk) #1 check("after rising edge");
    always @(negedge clk) #1 check("after falling edge");
    always @(speed) #1 check("after speed change");
    always @(rst_n) #1 check("after reset edge");

    // seeded generator, xorshift32
    bit [31:0] state = SEED;

    function automatic int unsigned draw(int unsigned limit);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % limit;
    endfunction

    // stimulus timing
    // Every asynchronous change is placed at least 2 ns from a clock edge, so that no
    // change shares a time step with an edge and the order of the two stays defined.
    task automatic after_edge(real fraction);
        real delay;
        @(clk);
        delay = fraction * half_period;
        if (delay < 2.0) delay = 2.0;
        if (delay > half_period - 2.0) delay = half_period - 2.0;
        #(delay);
    endtask

    task automatic after_random_edge();
        after_edge(0.03 + 0.94 * real'(draw(10000)) / 10000.0);
    endtask

    task automatic rising_edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic set_period(real period);
        next_half_period = period / 2.0;
    endtask

    task automatic reset_pulse(real fraction, int edges_held);
        after_edge(fraction);
        rst_n = 1'b0;
        rising_edges(edges_held);
        after_edge(1.0 - fraction);
        rst_n = 1'b1;
    endtask

    int sequence_checks;
    int sequence_failures;

    task automatic begin_sequence(string name);
        sequence_name = name;
        sequence_checks = checks;
        sequence_failures = failures;
        $display("sequence %s", name);
    endtask

    task automatic end_sequence();
        rising_edges(1);
        $display("  %0d checks, %0d failures", checks - sequence_checks, failures - sequence_failures);
    endtask

    // wait for the rising edge at which the model changes mode
    task automatic wait_mode_update(int limit);
        repeat (limit) begin
            @(posedge clk);
            #0.5;
            if (edges > 0 && change_edge == edges) return;
        end
        $display("  the model did not change mode within %0d edges", limit);
        failures++;
    endtask

    initial begin
        bit level;

        // reset and the first hold-off
        begin_sequence("reset release, slow clock");
        set_period(SLOW_PERIOD);
        rising_edges(3);
        after_edge(0.37);
        rst_n = 1'b1;
        rising_edges(HOLDOFF + 8);
        end_sequence();

        // mode change together with a change of clock rate
        begin_sequence("speed change with clock rate change");
        for (int offset = 0; offset < 4; offset++) begin
            after_edge(0.21 + 0.17 * offset);
            speed = 1'b1;
            set_period(FAST_PERIOD);
            rising_edges(offset);
            rising_edges(HOLDOFF + 6);
            after_edge(0.63 - 0.11 * offset);
            set_period(SLOW_PERIOD);
            speed = 1'b0;
            rising_edges(HOLDOFF + 6);
        end
        for (int offset = 0; offset < 3; offset++) begin
            after_edge(0.44);
            set_period(FAST_PERIOD);
            rising_edges(offset);
            after_edge(0.29);
            speed = 1'b1;
            rising_edges(HOLDOFF + 6);
            after_edge(0.81);
            speed = 1'b0;
            rising_edges(offset);
            set_period(SLOW_PERIOD);
            rising_edges(HOLDOFF + 6);
        end
        end_sequence();

        // second change in the cycle in which the mode register takes the first
        begin_sequence("speed change while the mode updates");
        set_period(FAST_PERIOD);
        for (int lead = 0; lead < 3; lead++) begin
            for (int phase = 0; phase < 2; phase++) begin
                after_edge(0.33);
                speed = ~speed;
                wait_mode_update(8);
                if (lead > 0) rising_edges(lead);
                after_edge(phase != 0 ? 0.72 : 0.18);
                speed = ~speed;
                rising_edges(HOLDOFF + 6);
            end
        end
        for (int phase = 0; phase < 2; phase++) begin
            after_edge(0.52);
            speed = ~speed;
            repeat (2) @(posedge clk);
            after_edge(phase != 0 ? 0.93 : 0.06);
            speed = ~speed;
            rising_edges(HOLDOFF + 6);
        end
        end_sequence();

        // reset during the hold-off and with a change pending
        begin_sequence("reset in the middle of a count");
        for (int held = 0; held < 3; held++) begin
            after_edge(0.4);
            speed = ~speed;
            wait_mode_update(8);
            rising_edges(5 + 7 * held);
            reset_pulse(0.26 + 0.2 * held, held);
            rising_edges(HOLDOFF + 6);
        end
        for (int held = 0; held < 2; held++) begin
            after_edge(0.57);
            speed = ~speed;
            rising_edges(2);
            after_edge(0.12);
            rst_n = 1'b0;
            #(3.5);
            rst_n = 1'b1;
            rising_edges(HOLDOFF + 6);
        end
        after_edge(0.5);
        set_period(SLOW_PERIOD);
        speed = 1'b0;
        rising_edges(4);
        reset_pulse(0.61, 2);
        rising_edges(HOLDOFF + 6);
        end_sequence();

        // changes closer than the hold-off
        begin_sequence("speed changes faster than 32 samples apart");
        set_period(FAST_PERIOD);
        for (int gap = 1; gap < HOLDOFF + 2; gap += 3) begin
            after_edge(0.09 + 0.025 * gap);
            speed = ~speed;
            rising_edges(gap);
        end
        for (int gap = HOLDOFF - 1; gap <= HOLDOFF + 1; gap++) begin
            after_edge(0.47);
            speed = ~speed;
            rising_edges(gap);
        end
        rising_edges(HOLDOFF + 6);
        end_sequence();

        // pulses shorter than a clock period
        begin_sequence("speed pulses shorter than a clock period");
        for (int period_index = 0; period_index < 2; period_index++) begin
            set_period(period_index != 0 ? SLOW_PERIOD : FAST_PERIOD);
            rising_edges(2);
            for (int width = 0; width < 5; width++) begin
                level = speed;
                after_edge(0.1 + 0.15 * width);
                speed = ~level;
                #(0.05 * half_period);
                speed = level;
                rising_edges(HOLDOFF + 4);

                @(posedge clk);
                after_edge(0.2 + 0.15 * width);
                speed = ~level;
                after_edge(0.1 + 0.15 * width);
                speed = level;
                rising_edges(HOLDOFF + 4);

                @(negedge clk);
                after_edge(0.2 + 0.15 * width);
                speed = ~level;
                after_edge(0.1 + 0.15 * width);
                speed = level;
                rising_edges(HOLDOFF + 4);
            end
        end
        end_sequence();

        // long random sequence
        begin_sequence($sformatf("random, seed %h", SEED));
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            int unsigned action;
            action = draw(100);
            if (action < 40) begin
                after_random_edge();
                speed = ~speed;
            end else if (action < 55) begin
                after_random_edge();
                speed = ~speed;
                after_random_edge();
                speed = ~speed;
            end else if (action < 65) begin
                after_random_edge();
                speed = ~speed;
                set_period(speed ? FAST_PERIOD : SLOW_PERIOD);
            end else if (action < 72) begin
                set_period(draw(2) != 0 ? FAST_PERIOD : SLOW_PERIOD);
            end else if (action < 77) begin
                after_random_edge();
                rst_n = 1'b0;
                if (draw(2) == 0) rising_edges(int'(draw(3)));
                after_random_edge();
                rst_n = 1'b1;
            end
            if (draw(4) == 0) rising_edges(int'(draw(HOLDOFF + 16)));
            else rising_edges(int'(draw(6)));
        end
        rising_edges(HOLDOFF + 6);
        end_sequence();

        // coverage of the sequences
        $display("coverage: %0d mode changes, %0d of them within a hold-off, %0d ready rises",
                 mode_changes, changes_before_holdoff, ready_rises);
        $display("coverage: %0d resets during a hold-off, %0d with a change pending, %0d samples taken at a mode update",
                 resets_during_holdoff, resets_with_pending, samples_at_update);
        if (mode_changes == 0 || changes_before_holdoff == 0 || ready_rises == 0
            || resets_during_holdoff == 0 || resets_with_pending == 0 || samples_at_update == 0) begin
            $display("coverage: a case was never reached, counted as a failure");
            failures++;
        end

        $display("%0d checks in all", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
