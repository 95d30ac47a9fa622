// Bench without its result line

module ctrl_bench;
    initial begin
        $display("sequence reset release, slow clock");
        $finish;
    end
endmodule
