// ibahold_ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset;

    localparam real HALF_PERIOD = 100.0;
    localparam int HOLDOFF = 32;

    logic clk;
    logic rst_n;
    logic speed;
    wire  fast;
    wire  ready;

    ibahold_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .speed(speed),
        .fast (fast),
        .ready(ready)
    );

    // clock, stopped at whatever level it holds when running is cleared
    bit running = 1'b0;

    always begin
        wait (running);
        #(HALF_PERIOD) if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // output checks
    int checks;
    int unknown_outputs;

    task automatic check(string when);
        checks++;
        if (fast !== 1'b0 && fast !== 1'b1) unknown_outputs++;
        if (ready !== 1'b0 && ready !== 1'b1) unknown_outputs++;
        if (fast !== 1'b0 && fast !== 1'b1 || ready !== 1'b0 && ready !== 1'b1)
            $display("  unknown output %s, %0t ps: fast %b, ready %b", when, $time, fast, ready);
    endtask

    task automatic check_edges(string when, int count);
        repeat (count) begin
            @(clk);
            #1 check(when);
        end
    endtask

    task automatic check_during_reset(string when);
        #0.1 check({when, ", at once"});
        #1 check({when, ", 1 ns on"});
        #(0.7 * HALF_PERIOD) check({when, ", later"});
    endtask

    task automatic report(string name, int checks_before, int unknown_before);
        $display("  %s: %0d checks, %0d unknown output bits, now fast %b, ready %b",
                 name, checks - checks_before, unknown_outputs - unknown_before, fast, ready);
    endtask

    // drive the synchronizer unknown through the speed input
    task automatic scramble();
        rst_n = 1'b1;
        speed = 1'bx;
        running = 1'b1;
        repeat (4) @(posedge clk);
        #(0.3 * HALF_PERIOD);
    endtask

    initial begin
        int checks_before;
        int unknown_before;

        // power-up with every input unknown or floating
        $display("inputs unknown or floating before reset");
        clk = 1'bx;
        rst_n = 1'bx;
        speed = 1'bx;
        #(3.3 * HALF_PERIOD);
        clk = 1'bz;
        rst_n = 1'bz;
        speed = 1'bz;
        #(2.1 * HALF_PERIOD);
        $display("  before reset: fast %b, ready %b (not counted)", fast, ready);

        // reset with the clock stopped unknown
        $display("reset asserted, clock stopped unknown, speed unknown");
        checks_before = checks;
        unknown_before = unknown_outputs;
        clk = 1'bx;
        speed = 1'bx;
        rst_n = 1'b0;
        check_during_reset("clock stopped");
        speed = 1'bz;
        check_during_reset("clock stopped, speed floating");
        report("clock stopped", checks_before, unknown_before);

        // clock started during reset
        $display("clock started during reset, speed unknown");
        checks_before = checks;
        unknown_before = unknown_outputs;
        speed = 1'bx;
        clk = 1'b0;
        running = 1'b1;
        check_edges("clock running in reset", 8);
        report("clock running in reset", checks_before, unknown_before);

        // release with speed driven
        $display("reset released, speed low");
        checks_before = checks;
        unknown_before = unknown_outputs;
        #(0.37 * HALF_PERIOD) speed = 1'b0;
        #(0.21 * HALF_PERIOD) rst_n = 1'b1;
        check_edges("after release", 2 * HOLDOFF + 8);
        report("after release", checks_before, unknown_before);

        // reset with the clock running
        $display("reset asserted with the clock running, from a partly unknown state");
        scramble();
        $display("  before reset: fast %b, ready %b (not counted)", fast, ready);
        checks_before = checks;
        unknown_before = unknown_outputs;
        rst_n = 1'b0;
        check_during_reset("clock running");
        check_edges("clock running in reset", 6);
        #(0.44 * HALF_PERIOD) speed = 1'b1;
        #(0.13 * HALF_PERIOD) rst_n = 1'b1;
        check_edges("after release", 2 * HOLDOFF + 8);
        report("clock running", checks_before, unknown_before);

        // reset with the clock stopped high and then low
        for (int level = 1; level >= 0; level--) begin
            string level_name;
            level_name = level != 0 ? "high" : "low";
            $display("reset asserted with the clock stopped %s, from a partly unknown state", level_name);
            scramble();
            running = 1'b0;
            #(0.2 * HALF_PERIOD) clk = level[0];
            #(3.0 * HALF_PERIOD);
            $display("  before reset: fast %b, ready %b (not counted)", fast, ready);
            checks_before = checks;
            unknown_before = unknown_outputs;
            rst_n = 1'b0;
            check_during_reset("clock stopped");
            #(0.52 * HALF_PERIOD) speed = level[0];
            #(0.18 * HALF_PERIOD) rst_n = 1'b1;
            #(5.0 * HALF_PERIOD) check("released, clock still stopped");
            running = 1'b1;
            check_edges("after release", 2 * HOLDOFF + 8);
            report("clock stopped", checks_before, unknown_before);
        end

        // reset pulse shorter than a clock period
        $display("reset pulse of 3 ns between clock edges");
        scramble();
        checks_before = checks;
        unknown_before = unknown_outputs;
        speed = 1'b0;
        rst_n = 1'b0;
        #0.1 check("short reset, at once");
        #2.9 rst_n = 1'b1;
        #1 check("short reset, released");
        check_edges("after release", 2 * HOLDOFF + 8);
        report("short reset", checks_before, unknown_before);

        $display("%0d checks in all", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
