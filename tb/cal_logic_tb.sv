// ---------------------------------------------------------------------------
// cal_logic_tb.sv    Self-checking testbench of the calibration logic
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_logic_tb;

    // -----------------------------------------------------------------------
    // Design and sense path
    // -----------------------------------------------------------------------

    localparam real PERIOD_NS = 10.0;
    localparam real SAMPLE_NS = 0.1;
    localparam real K_MV      = 1.2;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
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

    sense_model sense (
        .clk  (clk),
        .trim (trim),
        .cmp  (cmp)
    );

    // As in the macro bench, CLK first rises at 10 ns while RST_N is low
    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    initial begin
        #1ms;
        $fatal(1, "cal_logic_tb: no end after 1 ms");
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int      checks   = 0;
    int      failures = 0;
    realtime last_rise;
    realtime last_fall;
    realtime last_cmp_change;
    bit      timing_answers = 1'b0;
    int      timed_answers;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;
    always @(cmp)         last_cmp_change = $realtime;

    task automatic check(input bit pass, input string message);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %t  %s", $realtime, message);
        end
    endtask

    task automatic expect_outputs(input string name, input string when,
                                  input logic [4:0] trim_expected,
                                  input logic done_expected, input logic az_n_expected);
        check(trim === trim_expected,
              $sformatf("%s, %s: trim %b, expected %b", name, when, trim, trim_expected));
        check(done === done_expected,
              $sformatf("%s, %s: done %b, expected %b", name, when, done, done_expected));
        check(az_n === az_n_expected,
              $sformatf("%s, %s: az_n %b, expected %b", name, when, az_n, az_n_expected));
    endtask

    // Outputs are registers, so outside reset they may move only on a rising edge
    always @(trim or done or az_n)
        if (rst_n === 1'b1)
            check($realtime == last_rise,
                  $sformatf("outputs changed to %b %b %b away from a rising edge", trim, done, az_n));

    // -----------------------------------------------------------------------
    // Reference
    // -----------------------------------------------------------------------

    // The code that the search must return: the highest code whose DC reads
    // negative at the comparator, or 0 when none does
    function automatic int reference_code();
        for (int code = 31; code >= 0; code--)
            if (sense.k_mv_per_deg * (sense.error_deg[code] - sense.null_deg)
                + sense.doubler_mv + sense.sense_mv < 0.0)
                return code;
        return 0;
    endfunction

    // Trim after the decision on bit_index: the bits decided so far, and the
    // next bit under test
    function automatic logic [4:0] trial_code(input int expected, input int bit_index);
        logic [4:0] decided;
        decided = expected[4:0] & ~((5'd1 << bit_index) - 5'd1);
        return bit_index > 0 ? decided | (5'd1 << (bit_index - 1)) : decided;
    endfunction

    // -----------------------------------------------------------------------
    // Sense path settings
    // -----------------------------------------------------------------------

    // Curved like the drawn core: steps fall from 0.80 to 0.32 deg across
    // the codes, and the carry into bit 3 is 1.6 steps wide
    task automatic load_curved_table();
        real phase;
        real step;
        phase = -10.4;
        for (int code = 0; code < 32; code++) begin
            sense.error_deg[code] = phase;
            step = 0.80 - 0.016 * code;
            if (code == 7) step = 1.6 * step;
            phase = phase + step;
        end
    endtask

    // The specification's range: 0.5 deg steps, code 16 on quadrature
    task automatic load_uniform_table();
        for (int code = 0; code < 32; code++)
            sense.error_deg[code] = 0.5 * code - 8.0;
    endtask

    task automatic set_sense(input real null_deg, input real doubler_mv = 0.0,
                             input real sense_mv = 0.0, input real decide_ns = 0.3);
        sense.k_mv_per_deg = K_MV;
        sense.null_deg     = null_deg;
        sense.doubler_mv   = doubler_mv;
        sense.sense_mv     = sense_mv;
        sense.noise_mv     = 0.0;
        sense.decide_ns    = decide_ns;
        sense.seed         = 1;
    endtask

    // Null halfway between a code and the next; above code 31 the last step
    // is taken again
    function automatic real null_above(input int code);
        if (code < 31)
            return 0.5 * (sense.error_deg[code] + sense.error_deg[code + 1]);
        return sense.error_deg[31] + 0.5 * (sense.error_deg[31] - sense.error_deg[30]);
    endfunction

    // -----------------------------------------------------------------------
    // Sequences
    // -----------------------------------------------------------------------

    task automatic enter_reset(input string name);
        rst_n = 1'b0;
        #(SAMPLE_NS);
        expect_outputs(name, "in reset", 5'b10000, 1'b0, 1'b0);
    endtask

    // Follows the search from reset release over the given number of rising
    // edges: the auto-zero edge, five decisions, then three edges of hold
    task automatic follow_search(input string name, input int expected, input int rises = 9);
        int decision;
        int changes;
        changes = 0;
        for (int rise = 1; rise <= rises; rise++) begin
            @(posedge clk);
            if (timing_answers && rise >= 2 && rise <= 6 && last_cmp_change > last_fall) begin
                check(last_cmp_change - last_fall > sense.decide_ns - 0.002
                      && last_cmp_change - last_fall < sense.decide_ns + 0.002,
                      $sformatf("%s: comparator decided %.3f ns after the falling edge, set to %.3f",
                                name, last_cmp_change - last_fall, sense.decide_ns));
                changes++;
            end
            #(SAMPLE_NS);
            decision = rise - 2;
            if (rise == 1)
                expect_outputs(name, "auto-zero edge", 5'b10000, 1'b0, 1'b1);
            else if (rise <= 6)
                expect_outputs(name, $sformatf("decision on bit %0d", 4 - decision),
                               trial_code(expected, 4 - decision), decision == 4, 1'b1);
            else
                expect_outputs(name, "hold", expected[4:0], 1'b1, 1'b1);
        end
        timed_answers = changes;
    endtask

    // Reset over one rising edge, released on a falling edge as in the macro
    task automatic start_search(input string name, input int expected, input int rises = 9);
        rst_n = 1'b0;
        @(posedge clk);
        #(SAMPLE_NS);
        expect_outputs(name, "in reset", 5'b10000, 1'b0, 1'b0);
        @(negedge clk);
        rst_n = 1'b1;
        follow_search(name, expected, rises);
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    real late_decide_ns [4] = '{2.5, 4.5, 4.9, 4.99};
    int  late_targets   [2] = '{10, 21};

    initial begin
        $timeformat(-9, 3, " ns", 12);

        // The bench writes the model's variables after time zero, so that
        // they never race its own defaults.
        #1;

        // Every target code, null between codes
        load_curved_table();
        for (int code = 0; code < 32; code++) begin
            set_sense(null_above(code));
            start_search($sformatf("curved, null above code %0d", code), code);
        end
        load_uniform_table();
        for (int code = 0; code < 32; code++) begin
            set_sense(null_above(code));
            start_search($sformatf("uniform, null above code %0d", code), code);
        end

        // A null exactly on code c returns c - 1, and 0 for code 0. The DC of
        // code c is then exactly zero, and the comparator answers 1 only for
        // a negative input, so code c reads as lying above the null. In
        // silicon the offset and noise decide such a tie, and either code
        // leaves the residual within one step.
        load_curved_table();
        for (int code = 0; code < 32; code++) begin
            set_sense(sense.error_deg[code]);
            start_search($sformatf("curved, null on code %0d", code), code > 0 ? code - 1 : 0);
        end
        load_uniform_table();
        for (int code = 0; code < 32; code++) begin
            set_sense(sense.error_deg[code]);
            start_search($sformatf("uniform, null on code %0d", code), code > 0 ? code - 1 : 0);
        end

        // Saturation at both ends
        load_curved_table();
        set_sense(sense.error_deg[0] - 3.0);
        start_search("null below code 0", 0);
        set_sense(sense.error_deg[31] + 3.0);
        start_search("null above code 31", 31);
        set_sense(sense.error_deg[16], 40.0);
        start_search("doubler offset past code 0", 0);
        set_sense(sense.error_deg[16], 0.0, -40.0);
        start_search("sense offset past code 31", 31);

        // Doubler and sense offsets move the null
        set_sense(null_above(16), 1.5);
        check(reference_code() == 14, "reference: a +1.5 mV doubler offset gives code 14");
        start_search("doubler offset +1.5 mV", reference_code());
        set_sense(null_above(16), 0.0, -2.0);
        check(reference_code() == 19, "reference: a -2.0 mV sense offset gives code 19");
        start_search("sense offset -2.0 mV", reference_code());
        set_sense(null_above(16), 3.0, -3.0);
        start_search("offsets cancelling", 16);
        for (int step = -8; step <= 8; step++) begin
            set_sense(null_above(21), 0.7 * step, -0.2 * step);
            start_search($sformatf("doubler %.1f mV, sense %.1f mV", 0.7 * step, -0.2 * step),
                         reference_code());
        end

        // A comparator that decides late in its cycle. Codes 10 and 21
        // alternate their answers, so a stale decision would change the code.
        timing_answers = 1'b1;
        foreach (late_decide_ns[index])
            foreach (late_targets[target]) begin
                set_sense(null_above(late_targets[target]), 0.0, 0.0, late_decide_ns[index]);
                start_search($sformatf("decision %.2f ns after the falling edge, code %0d",
                                       late_decide_ns[index], late_targets[target]),
                             late_targets[target]);
                check(timed_answers >= 4,
                      $sformatf("decision %.2f ns late: %0d changed answers seen, 4 expected",
                                late_decide_ns[index], timed_answers));
            end
        timing_answers = 1'b0;

        // Reset during the search. The search must start again from 10000
        // with its own auto-zero edge and find the new null.
        set_sense(null_above(21));
        start_search("reset after decision 3, first search", 21, 4);
        #3.0;
        enter_reset("reset after decision 3");
        set_sense(null_above(6));
        @(posedge clk);
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        follow_search("reset after decision 3, second search", 6);

        // A short pulse inside the high phase, with no rising edge in reset
        set_sense(null_above(10));
        start_search("short reset, first search", 10, 2);
        #1.0;
        enter_reset("short reset");
        set_sense(null_above(26));
        #1.4;
        rst_n = 1'b1;
        follow_search("short reset, second search", 26);

        // Reset while a late decision is pending, released before it lands
        set_sense(null_above(21), 0.0, 0.0, 4.0);
        start_search("reset with a decision pending, first search", 21, 5);
        @(negedge clk);
        #1.0;
        enter_reset("reset with a decision pending");
        set_sense(null_above(9), 0.0, 0.0, 4.0);
        #0.4;
        rst_n = 1'b1;
        follow_search("reset with a decision pending, second search", 9);

        // Reset just after the auto-zero edge
        set_sense(null_above(17));
        start_search("reset after auto-zero, first search", 17, 1);
        #0.5;
        enter_reset("reset after auto-zero");
        set_sense(null_above(12));
        @(negedge clk);
        rst_n = 1'b1;
        follow_search("reset after auto-zero, second search", 12);

        // Reset after done, from one saturated end to the other
        set_sense(sense.error_deg[0] - 3.0);
        start_search("reset after done, first search", 0);
        #2.0;
        enter_reset("reset after done");
        set_sense(sense.error_deg[31] + 3.0);
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        follow_search("reset after done, second search", 31);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
