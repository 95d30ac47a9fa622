// Reset test that reports three unknown outputs

module ctrl_reset;
    initial begin
        $display("unknown_outputs = 3");
        $finish;
    end
endmodule
