// ---------------------------------------------------------------------------
// cal_logic.sv    Calibration logic: trim search and auto-zero
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       done,
    output logic       az_n
);

    cal_sar search (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .done  (done)
    );

    cal_az autozero (
        .clk   (clk),
        .rst_n (rst_n),
        .az_n  (az_n)
    );

endmodule
