// ---------------------------------------------------------------------------
// cal_sar.sv    Successive-approximation quadrature trim search
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done
);

    // cmp is the comparator's latched decision on the code now applied:
    // 1 keeps the bit under test, 0 clears it.

    logic       started;
    logic [4:0] test_bit;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started  <= 1'b0;
            test_bit <= 5'b10000;
            trim     <= 5'b10000;
            done     <= 1'b0;
        end else if (!started) begin
            // first edge: the comparator has not yet judged a settled code
            started <= 1'b1;
        end else if (!done) begin
            trim     <= (cmp ? trim : trim & ~test_bit) | (test_bit >> 1);
            test_bit <= test_bit >> 1;
            done     <= test_bit[0];
        end
    end

endmodule
