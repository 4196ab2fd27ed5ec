// Testbench of the calibration controller

`timescale 1ns/1ps

module tb_majnull_ctrl;

    localparam real Period = 250.0;
    localparam int WaitCycles = 48;
    localparam int CycleLimit = 160;
    localparam int NoiselessCycles = 147;
    localparam int WorstCycles = 159;
    localparam int EdgeLimit = 400;
    localparam logic [20:0] MidCodes = {7{3'b100}};
    localparam int Seed = 20261219;

    typedef enum int { Sign, Flip, Alternate } comparator_mode;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        centre = 1'b0;
    logic [3:0]  gain = 4'd11;
    logic [1:0]  sense = 2'd0;
    logic        cal_all = 1'b0;
    logic [20:0] trim;
    logic [20:0] crossbar;
    logic [5:0]  gain_high;
    logic        sel_1k, sel_10k, sel_100k, in_on, short_on, cal_done, cal_busy;
    logic        centre_en, outer_en;

    majnull_ctrl dut (.*);

    always #(Period / 2) clk = ~clk;

    int failures = 0;
    int unknown_reports = 0;
    bit checking = 1'b0;
    comparator_mode mode = Sign;
    int flip_percent = 0;
    integer seed = Seed;
    real offset_mv = -13.0;
    real step_mv [0:6] = '{8.0, 4.0, 2.0, 1.0, 0.5, 0.25, 0.12};

    // Compute the toy chain output
    function automatic real chain_mv(input logic [20:0] codes);
        real sum;
        sum = offset_mv;
        for (int k = 0; k < 7; k++)
            sum += (real'(codes[3*k +: 3]) - 3.5) * 2.0 * step_mv[k];
        return sum;
    endfunction

    // Search without noise for reference
    // Successive approximation on the first six stages, then the last one tracked and averaged.
    function automatic logic [20:0] reference_codes();
        logic [20:0] codes;
        int code, sum;
        codes = MidCodes;
        for (int k = 0; k < 6; k++)
            for (int b = 2; b >= 0; b--) begin
                codes[3*k + b] = 1'b1;
                if (chain_mv(codes) > 0.0)
                    codes[3*k + b] = 1'b0;
            end
        code = 4;
        sum = 0;
        for (int step = 0; step < 40; step++) begin
            codes[20:18] = 3'(code);
            if (chain_mv(codes) > 0.0)
                code = (code == 0) ? 0 : code - 1;
            else
                code = (code == 7) ? 7 : code + 1;
            if (step >= 8)
                sum += code;
        end
        codes[20:18] = 3'((sum + 16) / 32);
        return codes;
    endfunction

    // Expect gain bits stage by stage
    function automatic logic [5:0] expected_gain_high(input logic [3:0] state);
        logic [5:0] bits;
        int g;
        g = (state > 11) ? 11 : state;
        for (int stage = 1; stage <= 5; stage++)
            bits[stage - 1] = (stage <= g / 2);
        bits[5] = (g % 2 == 1);
        return bits;
    endfunction

    function automatic string code_list(input logic [20:0] codes);
        return $sformatf("%0d %0d %0d %0d %0d %0d %0d", codes[2:0], codes[5:3], codes[8:6],
                         codes[11:9], codes[14:12], codes[17:15], codes[20:18]);
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    // Decide as the clocked centre comparator
    // Each decision sees the codes of two edges before, so a read taken one
    // cycle early returns the sign from before the last bit change.
    logic [20:0] settled = MidCodes;
    always @(posedge clk) begin
        settled <= trim;
        case (mode)
            Sign:      centre <= chain_mv(settled) > 0.0;
            Flip:      centre <= (chain_mv(settled) > 0.0)
                                 ^ ((($random(seed) & 32'h7fffffff) % 100) < flip_percent);
            Alternate: centre <= ~centre;
        endcase
    end

    // Watch for unknown outputs
    // The reduction stands in for $isunknown, which Icarus gets wrong on a concatenation.
    always @(negedge clk) begin
        if (checking && ^{trim, crossbar, gain_high, sel_1k, sel_10k, sel_100k, in_on, short_on, cal_done,
                          cal_busy, centre_en, outer_en} === 1'bx) begin
            unknown_reports++;
            fail($sformatf("unknown output: codes %b gain %b select %b%b%b in %b short %b done %b busy %b",
                           trim, gain_high, sel_100k, sel_10k, sel_1k, in_on, short_on, cal_done,
                           cal_busy));
        end
    end

    // Check the crossbar controls against the codes
    // Rebuilding each code from its controls catches a swapped or missing difference.
    function automatic logic [20:0] codes_from_crossbar(input logic [20:0] controls);
        logic [20:0] codes;
        for (int k = 0; k < 7; k++) begin
            codes[3*k] = controls[3*k];
            codes[3*k + 1] = controls[3*k + 1] ^ codes[3*k];
            codes[3*k + 2] = controls[3*k + 2] ^ codes[3*k + 1];
        end
        return codes;
    endfunction

    always @(negedge clk) begin
        if (checking && codes_from_crossbar(crossbar) !== trim)
            fail($sformatf("crossbar controls %b do not encode codes %b", crossbar, trim));
    end

    task automatic check_reset_state(input string when);
        if (trim !== MidCodes)
            fail($sformatf("%s: codes %s, not mid code", when, code_list(trim)));
        if ({short_on, in_on, sel_1k, sel_10k, sel_100k} !== 5'b10100)
            fail($sformatf("%s: short %b in %b select %b%b%b", when, short_on, in_on,
                           sel_100k, sel_10k, sel_1k));
        if ({cal_done, cal_busy} !== 2'b00)
            fail($sformatf("%s: done %b busy %b", when, cal_done, cal_busy));
        if ({centre_en, outer_en} !== 2'b00)
            fail($sformatf("%s: comparator clocks enabled, centre %b outer %b", when, centre_en,
                           outer_en));
        if (gain_high !== expected_gain_high(gain))
            fail($sformatf("%s: gain bits %b for state %0d", when, gain_high, gain));
    endtask

    // Reset between clock edges, then release
    task automatic apply_reset();
        @(negedge clk);
        #37 rst_n = 1'b0;
        #1 checking = 1'b1;
        check_reset_state("in reset");
        repeat (3) @(posedge clk);
        #1 check_reset_state("in reset after clocks");
        @(negedge clk);
        #11 rst_n = 1'b1;
    endtask

    // Check that stages are trimmed in order
    task automatic check_order(input logic [20:0] previous, input logic [20:0] current,
                               inout int last_stage);
        for (int k = 0; k < 7; k++)
            if (previous[3*k +: 3] !== current[3*k +: 3]) begin
                if (k < last_stage)
                    fail($sformatf("stage %0d changed after stage %0d", k, last_stage));
                for (int later = k + 1; later < 7; later++)
                    if (current[3*later +: 3] !== 3'b100)
                        fail($sformatf("stage %0d left mid code before stage %0d", later, k));
                last_stage = k;
            end
    endtask

    // Run one calibration and return its cycle count
    task automatic calibrate(input string name, output int cycles);
        int edge_count, busy_edge, done_edge, last_stage;
        logic [20:0] previous;

        apply_reset();
        edge_count = 0;
        busy_edge = -1;
        done_edge = -1;
        last_stage = 0;
        previous = trim;
        while (done_edge < 0 && edge_count < EdgeLimit) begin
            @(posedge clk);
            #1 edge_count++;
            if (busy_edge < 0 && cal_busy === 1'b1)
                busy_edge = edge_count;
            if (cal_done === 1'b1) begin
                done_edge = edge_count;
                if (cal_busy !== 1'b0)
                    fail($sformatf("%s: busy still high with done", name));
            end

            if (busy_edge < 0 && trim !== MidCodes)
                fail($sformatf("%s: codes moved during the wait", name));
            if (centre_en !== (cal_busy || cal_done) || outer_en !== cal_done)
                fail($sformatf("%s: clock enables centre %b outer %b with busy %b done %b", name,
                               centre_en, outer_en, cal_busy, cal_done));
            if (done_edge < 0 && (short_on !== 1'b1 || in_on !== 1'b0 || sel_1k !== 1'b1
                                  || sel_10k !== 1'b0 || sel_100k !== 1'b0))
                fail($sformatf("%s: switches left calibration setting", name));
            if (gain_high !== expected_gain_high(gain))
                fail($sformatf("%s: gain bits %b for state %0d", name, gain_high, gain));
            check_order(previous, trim, last_stage);
            previous = trim;
        end

        if (busy_edge != WaitCycles)
            fail($sformatf("%s: first bit at edge %0d after reset, not %0d", name, busy_edge,
                           WaitCycles));
        if (done_edge < 0) begin
            fail($sformatf("%s: no cal_done within %0d edges", name, EdgeLimit));
            cycles = EdgeLimit;
        end else begin
            cycles = done_edge - busy_edge;
        end
        if (cycles > CycleLimit)
            fail($sformatf("%s: %0d cycles, limit %0d", name, cycles, CycleLimit));
    endtask

    // Check outputs once calibration is done
    // Only the state on GAIN was calibrated, so every other state must show the mid codes.
    task automatic check_done_state(input string name);
        logic [20:0] held, expected;
        logic [3:0]  calibrated;
        logic [2:0]  select;

        held = trim;
        calibrated = gain;
        mode = Flip;
        flip_percent = 50;
        for (int value = 0; value < 16; value++) begin
            gain = value[3:0];
            sense = value[1:0];
            cal_all = value[2];
            @(posedge clk);
            #1 select = {sel_100k, sel_10k, sel_1k};
            expected = ((value > 11 ? 11 : value) == calibrated) ? held : MidCodes;
            if (trim !== expected)
                fail($sformatf("%s: codes %s for state %0d after done, expected %s", name,
                               code_list(trim), value, code_list(expected)));
            if (short_on !== 1'b0 || in_on !== 1'b1 || cal_done !== 1'b1 || cal_busy !== 1'b0)
                fail($sformatf("%s: short %b in %b done %b busy %b after done", name, short_on,
                               in_on, cal_done, cal_busy));
            if (select !== (sense == 2'd0 ? 3'b001 : sense == 2'd1 ? 3'b010 : 3'b100))
                fail($sformatf("%s: select %b for sense %0d", name, select, sense));
            if (gain_high !== expected_gain_high(gain))
                fail($sformatf("%s: gain bits %b for state %0d", name, gain_high, gain));
        end
        gain = 4'd11;
        sense = 2'd0;
        cal_all = 1'b0;
    endtask

    // Run noiseless searches against the reference
    task automatic run_noiseless(input real offset);
        int cycles;
        logic [20:0] expected;
        string name;
        real residual;

        name = $sformatf("noiseless %.2f mV", offset);
        mode = Sign;
        offset_mv = offset;
        sense = 2'd2;
        calibrate(name, cycles);
        expected = reference_codes();
        residual = chain_mv(trim);
        $display("%s: %0d cycles, codes %s, residual %.3f mV", name, cycles, code_list(trim),
                 residual);
        if (cycles != NoiselessCycles)
            fail($sformatf("%s: %0d cycles, expected %0d", name, cycles, NoiselessCycles));
        if (trim !== expected)
            fail($sformatf("%s: codes %s, reference %s", name, code_list(trim),
                           code_list(expected)));
        if (residual > 0.24 || residual < -0.24)
            fail($sformatf("%s: residual %.3f mV beyond the last step", name, residual));
        check_done_state(name);
    endtask

    // Calibrate every state with CAL_ALL
    // The toy chain ignores the gain bits, so every state must end on the reference codes.
    task automatic run_all_states(input real offset);
        int edge_count, busy_edge, done_edge, state;
        logic [20:0] expected;
        string name;

        name = $sformatf("all states %.2f mV", offset);
        mode = Sign;
        offset_mv = offset;
        gain = 4'd5;
        cal_all = 1'b1;
        apply_reset();
        edge_count = 0;
        busy_edge = -1;
        done_edge = -1;
        while (done_edge < 0 && edge_count < 14 * CycleLimit) begin
            @(posedge clk);
            #1 edge_count++;
            if (busy_edge < 0 && cal_busy === 1'b1) begin
                busy_edge = edge_count;
                cal_all = 1'b0;
            end
            if (cal_done === 1'b1)
                done_edge = edge_count;
            if (busy_edge > 0 && done_edge < 0) begin
                state = (edge_count - busy_edge) / NoiselessCycles;
                if (gain_high !== expected_gain_high(state[3:0]))
                    fail($sformatf("%s: gain bits %b while state %0d is calibrated", name,
                                   gain_high, state));
            end
        end

        expected = reference_codes();
        if (busy_edge != WaitCycles)
            fail($sformatf("%s: first bit at edge %0d after reset, not %0d", name, busy_edge,
                           WaitCycles));
        if (done_edge - busy_edge != 12 * NoiselessCycles)
            fail($sformatf("%s: %0d cycles, expected %0d", name, done_edge - busy_edge,
                           12 * NoiselessCycles));
        for (int value = 0; value < 12; value++) begin
            gain = value[3:0];
            #1 if (trim !== expected)
                fail($sformatf("%s: state %0d codes %s, reference %s", name, value,
                               code_list(trim), code_list(expected)));
            if (gain_high !== expected_gain_high(gain))
                fail($sformatf("%s: gain bits %b for state %0d", name, gain_high, gain));
        end
        $display("%s: %0d cycles, codes %s in every state", name, done_edge - busy_edge,
                 code_list(expected));
        gain = 4'd11;
    endtask

    // Run searches on flipped decisions
    task automatic run_flipped(input int percent, input int runs);
        int cycles, longest;
        string name;

        longest = 0;
        for (int run = 0; run < runs; run++) begin
            name = $sformatf("flip %0d%% run %0d", percent, run);
            mode = Flip;
            flip_percent = percent;
            offset_mv = 0.7 * run - 5.0;
            calibrate(name, cycles);
            if (cycles > longest)
                longest = cycles;
            check_done_state(name);
        end
        $display("flip %0d%%: %0d runs, longest %0d cycles", percent, runs, longest);
    endtask

    // Interrupt a calibration with reset
    task automatic run_interrupted();
        mode = Flip;
        flip_percent = 50;
        apply_reset();
        wait (cal_busy === 1'b1);
        repeat (40) @(posedge clk);
        #60 rst_n = 1'b0;
        #1 check_reset_state("reset during calibration");
        $display("reset during calibration: checked");
    endtask

    initial begin
        int cycles;

        $timeformat(-9, 0, " ns", 0);

        $display("reset and noiseless searches");
        run_noiseless(-13.0);
        run_noiseless(37.3);
        run_noiseless(-90.1);
        run_noiseless(0.05);

        run_all_states(-21.4);

        $display("searches on random decisions, seed %0d", Seed);
        run_flipped(25, 10);
        run_flipped(50, 20);

        mode = Alternate;
        calibrate("alternating", cycles);
        $display("alternating decisions: %0d cycles", cycles);
        if (cycles != WorstCycles)
            fail($sformatf("alternating: %0d cycles, expected %0d", cycles, WorstCycles));

        run_interrupted();

        $display("unknown output reports = %0d", unknown_reports);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
