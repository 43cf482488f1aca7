// ---------------------------------------------------------------------------
// cal_az.sv    Sense preamp auto-zero phase
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_az (
    input  logic clk,
    input  logic rst_n,
    output logic az_n
);

    // The auto-zero ends on the first rising edge after reset, while the
    // comparator is in reset, so no kickback reaches the held caps. It is
    // active low because the bridge turns an unknown level into 0, and the
    // preamp must auto-zero from power-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) az_n <= 1'b0;
        else        az_n <= 1'b1;
    end

endmodule
