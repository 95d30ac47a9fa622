// Reset test without its result line

module ctrl_reset;
    initial begin
        $display("reset asserted, clock stopped unknown, speed unknown");
        $finish;
    end
endmodule
