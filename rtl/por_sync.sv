`timescale 1ns / 1ps

module por_sync (
    input  logic clk,
    input  logic por_ok,
    output logic rst_n
);

    // por_ok clears the chain at once; a one walks in on clk and reaches rst_n on the fourth edge
    logic [3:0] stages;

    always_ff @(posedge clk or negedge por_ok) begin
        if (!por_ok)
            stages <= '0;
        else
            stages <= {stages[2:0], 1'b1};
    end

    assign rst_n = stages[3];

endmodule
