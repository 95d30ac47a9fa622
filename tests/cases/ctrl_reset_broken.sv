// Reset test that does not compile

module ctrl_reset;
    initial begin
        $display("unknown_outputs = 0")
    end
endmodule
