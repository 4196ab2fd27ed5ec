// Controller under the reset test

`timescale 1ns/1ps

module reset_probe (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       centre,
    input  logic [3:0] gain,
    input  logic [1:0] sense,
    input  logic       cal_all
);

    logic [20:0] trim;
    logic [20:0] crossbar;
    logic [5:0]  gain_high;
    logic        sel_1k, sel_10k, sel_100k, in_on, short_on, cal_done, cal_busy;
    logic        centre_en, outer_en;

    majnull_ctrl dut (.*);

    string unknown_bits [$];
    string found;
    string last_found = "";
    int found_count;

    function automatic bit seen(input string bit_name);
        foreach (unknown_bits[index])
            if (unknown_bits[index] == bit_name)
                return 1'b1;
        return 1'b0;
    endfunction

    // Collect the X or Z bits of one output
    task automatic tally(input string name, input logic [63:0] value, input int width);
        string bit_name;
        for (int index = width - 1; index >= 0; index--) begin
            if (value[index] === 1'bx || value[index] === 1'bz) begin
                if (width > 1)
                    bit_name = $sformatf("%s[%0d]", name, index);
                else
                    bit_name = name;
                found = {found, " ", bit_name};
                found_count++;
                if (!seen(bit_name))
                    unknown_bits.push_back(bit_name);
            end
        end
    endtask

    // Check every output once, reporting each change in what is unknown
    task automatic check(input string label, output int count);
        found = "";
        found_count = 0;
        tally("trim", 64'(trim), $bits(trim));
        tally("crossbar", 64'(crossbar), $bits(crossbar));
        tally("gain_high", 64'(gain_high), $bits(gain_high));
        tally("sel_1k", 64'(sel_1k), 1);
        tally("sel_10k", 64'(sel_10k), 1);
        tally("sel_100k", 64'(sel_100k), 1);
        tally("in_on", 64'(in_on), 1);
        tally("short_on", 64'(short_on), 1);
        tally("cal_done", 64'(cal_done), 1);
        tally("cal_busy", 64'(cal_busy), 1);
        tally("centre_en", 64'(centre_en), 1);
        tally("outer_en", 64'(outer_en), 1);
        if (found != last_found)
            $display("reset: %s: %0d unknown:%s", label, found_count, found);
        last_found = found;
        count = found_count;
    endtask

endmodule
