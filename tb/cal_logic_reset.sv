// ---------------------------------------------------------------------------
// cal_logic_reset.sv    Power-up and reset test for unknown outputs
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// One copy of the logic from power-up, with its own clock and reset
module reset_sequence #(
    parameter      NAME           = "",
    parameter real FIRST_RISE_NS  = 10.0,
    parameter real RESET_NS       = 1.0,
    parameter real RELEASE_NS     = 15.0,
    parameter real PULSE_NS       = 63.0,
    parameter real PULSE_WIDTH_NS = 4.0,
    parameter int  SEED           = 1
) (
    output int unknown_bits
);

    localparam real PERIOD_NS = 10.0;
    localparam real DECIDE_NS = 0.3;
    localparam real SAMPLE_NS = 0.1;

    logic       clk   = 1'b0;
    logic       rst_n = 1'bx;
    logic       cmp   = 1'bx;
    logic [4:0] trim;
    logic       done;
    logic       az_n;

    cal_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .done  (done),
        .az_n  (az_n)
    );

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // RST_N is unknown while the supplies ramp, then low
    initial begin
        #(RESET_NS);
        rst_n = 1'b0;
        #(RELEASE_NS - RESET_NS);
        rst_n = 1'b1;
        #(PULSE_NS - RELEASE_NS);
        rst_n = 1'b0;
        #(PULSE_WIDTH_NS);
        rst_n = 1'b1;
    end

    // The comparator answers at random once the auto-zero has ended, and is
    // unknown before that, so the search must not read it on its first edge.
    int seed = SEED;

    always @(negedge clk)
        cmp <= #(DECIDE_NS) (az_n === 1'b1) ? 1'($random(seed)) : 1'bx;

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    logic [6:0] outputs;
    logic [6:0] unknown = '0;
    bit         watching = 1'b0;

    assign outputs      = {trim, done, az_n};
    assign unknown_bits = $countones(unknown);

    function automatic string bit_name(input int index);
        if (index >= 2) return $sformatf("trim[%0d]", index - 2);
        if (index == 1) return "done";
        return "az_n";
    endfunction

    task automatic note_unknown();
        for (int index = 0; index < 7; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("FAIL %t  %s: %s is %b after reset", $realtime, NAME,
                         bit_name(index), outputs[index]);
            end
    endtask

    // Every flop must start unknown, or the test proves nothing
    initial begin
        #(SAMPLE_NS);
        if (outputs !== 7'bxxxxxxx)
            $fatal(1, "%s: outputs %b at power-up, not unknown", NAME, outputs);
    end

    initial begin
        #(RESET_NS);
        watching = 1'b1;
        forever begin
            #(SAMPLE_NS);
            note_unknown();
        end
    end

    always @(outputs)
        if (watching) note_unknown();

endmodule


module cal_logic_reset;

    localparam real END_NS = 200.0;

    int unknown_macro;
    int unknown_running;

    // As in the macro bench: CLK first rises at 10 ns while RST_N is low,
    // and a second reset arrives during the search
    reset_sequence #(
        .NAME           ("clock rising in reset"),
        .FIRST_RISE_NS  (10.0),
        .RESET_NS       (1.0),
        .RELEASE_NS     (15.0),
        .PULSE_NS       (63.0),
        .PULSE_WIDTH_NS (4.0),
        .SEED           (11)
    ) macro (
        .unknown_bits (unknown_macro)
    );

    // CLK runs from power-up, rising twice before RST_N is known, and the
    // second reset is a short pulse inside the high phase
    reset_sequence #(
        .NAME           ("clock running from power-up"),
        .FIRST_RISE_NS  (5.0),
        .RESET_NS       (12.0),
        .RELEASE_NS     (30.0),
        .PULSE_NS       (85.6),
        .PULSE_WIDTH_NS (0.8),
        .SEED           (23)
    ) running (
        .unknown_bits (unknown_running)
    );

    initial begin
        $timeformat(-9, 3, " ns", 12);
        #(END_NS);
        $display("unknown_outputs = %0d", unknown_macro + unknown_running);
        $finish;
    end

endmodule
