// Reset test with a result that is not a count

module ctrl_reset;
    initial begin
        $display("unknown_outputs = x");
        $finish;
    end
endmodule
