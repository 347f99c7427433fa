// Lock detection

`timescale 1ps/1ps

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic outside,
    output logic locked,
    output logic lost
);

    logic [6:0]  inside_count;
    logic [15:0] history;
    logic [4:0]  outside_count;

    // Count the outside cycles of the last 16
    always_comb begin
        outside_count = '0;
        for (int i = 0; i < 16; i++)
            outside_count += {4'd0, history[i]};
    end

    assign locked = inside_count[6];
    assign lost = outside_count >= 5'd4;

    // Track the window while the loop is closed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inside_count <= '0;
            history      <= '0;
        end else if (!enable) begin
            inside_count <= '0;
            history      <= '0;
        end else begin
            history <= {history[14:0], outside};
            if (outside)
                inside_count <= '0;
            else if (!inside_count[6])
                inside_count <= inside_count + 1'b1;
        end
    end

endmodule
