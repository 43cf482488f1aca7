// ---------------------------------------------------------------------------
// sense_model.sv    Real-number model of the calibration sense path
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sense_model (input logic clk, input logic [4:0] trim, output logic cmp);

    real error_deg [0:31];  // I-Q error of each code in this draw, deg (rises with the code)
    real k_mv_per_deg;      // doubler DC sensitivity, DP-DN
    real null_deg;          // I-Q error where the nominal DP-DN DC changes sign
    real doubler_mv;        // doubler mismatch offset at DP-DN, this draw
    real sense_mv;          // preamp and comparator offset after auto-zero, referred to DP-DN, this draw
    real noise_mv;          // rms noise per decision referred to DP-DN (a .noise estimate)
    real decide_ns = 0.3;   // comparator delay after the falling clock edge (default 0.3)
    integer seed = 1;       // noise seed

    real dc_mv;
    real noise_now_mv;
    real input_mv;

    // Reals start at 0.0. Defaults sit in the declarations rather than in an
    // initial block, so a testbench may set them at time 0 without a race.
    initial cmp = 1'b0;

    // dc_mv = k_mv_per_deg * (error_deg[trim] - null_deg) + doubler_mv
    // On each falling edge of clk, after decide_ns, cmp takes (dc_mv + sense_mv + noise < 0):
    // 1 means the null lies above this code, so cal_sar keeps the bit under test.
    always @(negedge clk) begin
        dc_mv        = k_mv_per_deg * (error_deg[trim] - null_deg) + doubler_mv;
        noise_now_mv = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        input_mv     = dc_mv + sense_mv + noise_now_mv;
        cmp <= #(decide_ns) (input_mv < 0.0);
    end

endmodule
