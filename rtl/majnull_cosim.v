// Co-simulation wrapper of majnull_ctrl

`timescale 1ns/1ps

// Keep the status and clock enables out of dout. The d_cosim shim tests output
// bits with an int shift, which reads bits 31 and up of a wider vector wrongly.
// The generated model places the 4-bit status ahead of the 32-bit dout, so the
// instance line lists outer_en, centre_en, cal_busy, cal_done, then dout[31]
// down to dout[0].
module majnull_cosim (
    input  wire [9:0]  din,
    output wire [31:0] dout,
    output wire [3:0]  dstat
);

    majnull_ctrl ctrl (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .centre    (din[2]),
        .gain      (din[6:3]),
        .sense     (din[8:7]),
        .cal_all   (din[9]),
        /* verilator lint_off PINCONNECTEMPTY */
        .trim      (),
        /* verilator lint_on PINCONNECTEMPTY */
        .crossbar  (dout[20:0]),
        .gain_high (dout[26:21]),
        .sel_1k    (dout[27]),
        .sel_10k   (dout[28]),
        .sel_100k  (dout[29]),
        .in_on     (dout[30]),
        .short_on  (dout[31]),
        .cal_done  (dstat[0]),
        .cal_busy  (dstat[1]),
        .centre_en (dstat[2]),
        .outer_en  (dstat[3])
    );

endmodule
