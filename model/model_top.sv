// ---------------------------------------------------------------------------
// model_top.sv    Mismatch draws of the calibration on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_top;

    localparam int MAX_DRAWS = 10000;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [4:0] trim;
    logic       done;
    logic       cmp;

    sense_model sense (
        .clk  (clk),
        .trim (trim),
        .cmp  (cmp)
    );

    cal_sar search (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .done  (done)
    );

    // rising edges at 10 ns and every 10 ns after
    always #5 clk = ~clk;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    integer draws;
    integer draw_seed;
    integer trace;
    real    nominal_deg [0:31];
    real    k_mv_per_deg;
    real    null_deg;
    real    decide_ns;
    real    noise_mv;
    real    shift_sigma_deg;
    real    weight_sigma_deg [0:4];
    real    doubler_mean_mv;
    real    doubler_sigma_mv;
    real    sense_mean_mv;
    real    sense_sigma_mv;

    integer file;
    integer status;
    reg [8*32-1:0] key;

    // Each line is "key value" (or "key index value"), in the order read
    // here. A wrong key, a missing value or a short file stops the run.
    task expect_key(input reg [8*32-1:0] wanted);
        status = $fscanf(file, "%s", key);
        if (status != 1 || key != wanted) begin
            $display("model: parameter file: expected %0s, read %0s", wanted, key);
            $fatal(1);
        end
    endtask

    task read_real(input reg [8*32-1:0] wanted, output real value);
        expect_key(wanted);
        status = $fscanf(file, "%f", value);
        if (status != 1) begin
            $display("model: parameter file: no value for %0s", wanted);
            $fatal(1);
        end
    endtask

    task read_integer(input reg [8*32-1:0] wanted, output integer value);
        real number;
        read_real(wanted, number);
        value = $rtoi(number);
    endtask

    task read_indexed(input reg [8*32-1:0] wanted, input integer index, output real value);
        integer found;
        expect_key(wanted);
        status = $fscanf(file, "%d %f", found, value);
        if (status != 2 || found != index) begin
            $display("model: parameter file: %0s %0d missing or out of order", wanted, index);
            $fatal(1);
        end
    endtask

    task read_parameters(input string path);
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: cannot open parameter file %0s", path);
            $fatal(1);
        end
        expect_key("written_by");
        status = $fscanf(file, "%s", key);
        read_integer("draws", draws);
        read_integer("seed", draw_seed);
        read_integer("trace", trace);
        for (int code = 0; code < 32; code++) read_indexed("error_deg", code, nominal_deg[code]);
        read_real("k_mv_per_deg", k_mv_per_deg);
        read_real("null_deg", null_deg);
        read_real("decide_ns", decide_ns);
        read_real("noise_mv", noise_mv);
        read_real("shift_sigma_deg", shift_sigma_deg);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            read_indexed("weight_sigma_deg", bit_index, weight_sigma_deg[bit_index]);
        read_real("doubler_mean_mv", doubler_mean_mv);
        read_real("doubler_sigma_mv", doubler_sigma_mv);
        read_real("sense_mean_mv", sense_mean_mv);
        read_real("sense_sigma_mv", sense_sigma_mv);
        expect_key("end");
        $fclose(file);
        if (draws < 1 || draws > MAX_DRAWS) begin
            $display("model: %0d draws asked, 1 to %0d allowed", draws, MAX_DRAWS);
            $fatal(1);
        end
    endtask

    // -----------------------------------------------------------------------
    // Draws
    // -----------------------------------------------------------------------

    integer random_state;
    real    residual_deg [0:MAX_DRAWS-1];
    integer final_code [0:MAX_DRAWS-1];
    real    shift_deg;
    real    weight_deg [0:4];
    integer decision;
    time    draw_start;

    // Tasks and functions here are static, because vvp 13 crashed on
    // automatic ones that pass wide keys or call $dist_normal.
    function real normal();
        return $dist_normal(random_state, 0, 1000000) / 1.0e6;
    endfunction

    task set_draw(input integer index);
        shift_deg = shift_sigma_deg * normal();
        for (int bit_index = 0; bit_index < 5; bit_index++)
            weight_deg[bit_index] = weight_sigma_deg[bit_index] * normal();
        for (int code = 0; code < 32; code++) begin
            sense.error_deg[code] = nominal_deg[code] + shift_deg;
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if (code[bit_index]) sense.error_deg[code] += weight_deg[bit_index];
        end
        sense.k_mv_per_deg = k_mv_per_deg;
        sense.null_deg     = null_deg;
        sense.doubler_mv   = doubler_mean_mv + doubler_sigma_mv * normal();
        sense.sense_mv     = sense_mean_mv + sense_sigma_mv * normal();
        sense.noise_mv     = noise_mv;
        sense.decide_ns    = decide_ns;
        sense.seed         = draw_seed * 7919 + index;
    endtask

    // decision trace
    always @(posedge clk) begin
        if (trace != 0 && rst_n && search.started && !search.done) begin
            decision = decision + 1;
            $display("decision %0d at %0d ns: code %05b under test, comparator %0d", decision,
                     $time - draw_start, trim, cmp);
        end
    end

    string  path;
    real    sorted [0:MAX_DRAWS-1];
    real    swap, total, percentile;
    integer rank;

    initial begin
        if (!$value$plusargs("params=%s", path)) begin
            $display("model: no +params=FILE given");
            $fatal(1);
        end
        read_parameters(path);
        random_state = draw_seed;

        // Each draw takes 100 ns: reset released at 15 ns, decisions at 30
        // to 70 ns, as in the macro.
        for (int index = 0; index < draws; index++) begin
            draw_start = $time;
            decision   = 0;
            rst_n      = 1'b0;
            set_draw(index);
            #15 rst_n = 1'b1;
            #60;
            if (done !== 1'b1 || $isunknown(trim)) begin
                $display("model: draw %0d did not finish its search", index);
                $fatal(1);
            end
            final_code[index]   = trim;
            residual_deg[index] = sense.error_deg[trim] < 0.0 ? -sense.error_deg[trim] : sense.error_deg[trim];
            if (trace != 0) $display("final code %05b (%0d), I-Q error %.3f deg", trim, trim, sense.error_deg[trim]);
            #25;
        end

        // insertion sort for the percentile
        total = 0.0;
        for (int index = 0; index < draws; index++) begin
            total = total + residual_deg[index];
            sorted[index] = residual_deg[index];
            for (int place = index; place > 0 && sorted[place - 1] > sorted[place]; place--) begin
                swap = sorted[place];
                sorted[place] = sorted[place - 1];
                sorted[place - 1] = swap;
            end
        end
        // 99th percentile: the smallest value that at least 99 % of the draws do not exceed
        rank = (99 * draws + 99) / 100 - 1;
        percentile = sorted[rank];

        // each draw's code and residual, for the datasheet's histogram
        if ($value$plusargs("residuals=%s", path)) begin
            file = $fopen(path, "w");
            $fdisplay(file, "# written by model/model_top.sv: draw, final code, residual (deg)");
            for (int index = 0; index < draws; index++)
                $fdisplay(file, "%0d %0d %.4f", index, final_code[index], residual_deg[index]);
            $fclose(file);
        end

        $display("residual_max_deg = %.4f", sorted[draws - 1]);
        $display("residual_mean_deg = %.4f", total / draws);
        $display("residual_p99_deg = %.4f", percentile);
        $display("code_model = %0d", final_code[0]);
        $finish;
    end

endmodule
