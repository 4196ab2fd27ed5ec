// Reset test of the calibration controller

`timescale 1ns/1ps

module tb_reset;

    localparam real Period = 250.0;
    localparam int ResetCycles = 4;
    localparam int ReleasedCycles = 200;
    localparam real ToggleStep = 7.0;
    localparam logic [3:0] Gain = 4'd11;
    localparam logic [1:0] Sense = 2'd0;
    localparam int Seed = 20261219;

    logic clk = 1'b0;
    logic run_clock = 1'b0;
    logic rst_n = 1'bx;
    logic toggle = 1'b1;
    integer seed = Seed;

    logic       centre_x = 1'bx;
    logic [3:0] gain_x = 'x;
    logic [1:0] sense_x = 'x;
    logic       cal_all_x = 1'bx;

    logic       centre_toggled = 1'b0;
    logic [3:0] gain_toggled = '0;
    logic [1:0] sense_toggled = '0;
    logic       cal_all_toggled = 1'b0;

    // One controller for each way of driving the inputs during reset
    reset_probe known (.clk, .rst_n, .centre(1'b0), .gain(Gain), .sense(Sense), .cal_all(1'b0));
    reset_probe unknown (.clk, .rst_n, .centre(centre_x), .gain(gain_x), .sense(sense_x),
                         .cal_all(cal_all_x));
    reset_probe toggled (.clk, .rst_n, .centre(centre_toggled), .gain(gain_toggled),
                         .sense(sense_toggled), .cal_all(cal_all_toggled));

    // Clock, once started
    always begin
        #(Period / 2);
        if (run_clock)
            clk = ~clk;
    end

    // Toggle the third controller's inputs until reset is released
    // The step is prime to the clock period, so changes fall on and near every edge.
    always begin
        #(ToggleStep);
        if (toggle)
            {centre_toggled, gain_toggled, sense_toggled, cal_all_toggled} = 8'($random(seed));
    end

    int unknown_count;

    // Check the controllers whose inputs are known at this moment
    // The X-input controller is left out during reset, because its gain decode passes the
    // X inputs straight to the outputs.
    task automatic check_all(input string phase, input bit in_reset);
        int count;
        known.check({"known inputs, ", phase}, count);
        unknown_count += count;
        toggled.check({"toggling inputs, ", phase}, count);
        unknown_count += count;
        if (!in_reset) begin
            unknown.check({"X inputs, ", phase}, count);
            unknown_count += count;
        end
    endtask

    initial begin
        unknown_count = 0;

        // Assert reset with the clock stopped
        #10 rst_n = 1'b0;
        #10 check_all("reset asserted, clock stopped", 1'b1);
        $display("reset: asserted with the clock stopped, %0d unknown bit readings so far",
                 unknown_count);

        // Run the clock in reset
        run_clock = 1'b1;
        repeat (ResetCycles) begin
            @(negedge clk);
            #1 check_all("reset asserted, clock running", 1'b1);
        end
        $display("reset: %0d cycles in reset, %0d unknown bit readings so far", ResetCycles,
                 unknown_count);

        // Release reset between edges and settle every input
        @(negedge clk);
        rst_n = 1'b1;
        toggle = 1'b0;
        {centre_x, gain_x, sense_x, cal_all_x} = {1'b0, Gain, Sense, 1'b0};
        {centre_toggled, gain_toggled, sense_toggled, cal_all_toggled} = {1'b0, Gain, Sense, 1'b0};

        // Check each cycle after release
        repeat (ReleasedCycles) begin
            @(posedge clk);
            #1 check_all("reset released", 1'b0);
            @(negedge clk);
            #1 check_all("reset released", 1'b0);
        end
        $display("reset: %0d cycles after release, %0d unknown bit readings so far", ReleasedCycles,
                 unknown_count);

        $display("reset: unknown bits: known inputs %0d, X inputs %0d, toggling inputs %0d",
                 known.unknown_bits.size(), unknown.unknown_bits.size(),
                 toggled.unknown_bits.size());
        $display("unknown_outputs = %0d", known.unknown_bits.size() + unknown.unknown_bits.size()
                 + toggled.unknown_bits.size());
        $finish;
    end

endmodule
