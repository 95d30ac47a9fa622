// ibahold mode control

module ibahold_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    output logic fast,
    output logic ready
);

    localparam int unsigned HOLDOFF = 32;

    logic       speed_meta;
    logic       speed_sync;
    logic [5:0] count;

    // synchronize speed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            speed_meta <= 1'b0;
            speed_sync <= 1'b0;
        end else begin
            speed_meta <= speed;
            speed_sync <= speed_meta;
        end
    end

    // update the mode at the start of track, and count samples since
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fast  <= 1'b0;
            count <= '0;
        end else if (speed_sync != fast) begin
            fast  <= speed_sync;
            count <= '0;
        end else if (count != 6'(HOLDOFF)) begin
            count <= count + 6'd1;
        end
    end

    // A change waiting in the synchronizer holds ready low before the mode register takes it.
    assign ready = (count == 6'(HOLDOFF)) && (speed_sync == fast);

endmodule
