// Offset calibration controller

module majnull_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        centre,
    input  logic [3:0]  gain,
    input  logic [1:0]  sense,
    input  logic        cal_all,
    output logic [20:0] trim,
    output logic [20:0] crossbar,
    output logic [5:0]  gain_high,
    output logic        sel_1k,
    output logic        sel_10k,
    output logic        sel_100k,
    output logic        in_on,
    output logic        short_on,
    output logic        cal_done,
    output logic        cal_busy,
    output logic        centre_en,
    output logic        outer_en
);

    // The benches release reset at 90 % of VDDA, and the servo's tails settle within 8.2 us
    // of that point at the locked corners and 9.2 us at the crossed ones (startup bench), so
    // 48 cycles leave 2.8 us to spare.
    localparam int WaitCycles = 48;
    localparam int WaitWidth = $clog2(WaitCycles);
    localparam int SettleCycles = 2;
    localparam int SingleStages = 4;
    localparam int LastStage = 6;
    localparam int MaxReads = 5;
    localparam int Lead = 3;
    localparam int TrackSteps = 40;
    localparam int TrackKeep = 32;
    localparam int TrackSettleCycles = 1;
    localparam int States = 12;
    localparam logic [3:0] LastState = 4'(States - 1);
    localparam logic [20:0] MidCodes = {7{3'b100}};

    logic [WaitWidth-1:0] wait_count;
    logic [1:0]        settle_count;
    logic [2:0]        stage;
    logic [1:0]        bit_index;
    logic [3:0]        reads;
    logic signed [2:0] lead;
    logic [3:0]        cal_state;
    logic              all_states;
    logic [20:0]       work;
    logic [21*States-1:0] codes;
    logic [5:0]        track_count;
    logic [7:0]        track_sum;

    logic [4:0]        trim_index;
    logic [20:0]       stored;
    logic [3:0]        reads_next;
    logic signed [2:0] lead_next;
    logic              decide;
    logic              above;
    logic [3:0]        gain_state;
    logic [3:0]        selected;
    logic [2:0]        last_code;
    logic [2:0]        last_step;
    logic [7:0]        last_sum;

    // Tally this read
    assign trim_index = 5'(3 * stage) + 5'(bit_index);
    assign reads_next = reads + 4'd1;
    assign lead_next = centre ? lead + 3'sd1 : lead - 3'sd1;
    assign above = lead_next > 3'sd0;
    assign decide = (stage < 3'(SingleStages)) || (stage == 3'(LastStage))
                    || (reads_next == 4'(MaxReads))
                    || (lead_next == 3'(Lead)) || (lead_next == -3'(Lead));

    // Step the last stage's code towards its threshold, and sum the codes it settles on
    // Its unit sits below the noise at the comparator, so the mean of the last TrackKeep codes,
    // rounded, is kept rather than any single decision. Only this stage moves, and it settles
    // within a cycle, so each step reads the decision latched at the edge after it.
    assign last_code = work[3*LastStage +: 3];
    assign last_step = centre ? ((last_code == 3'd0) ? 3'd0 : last_code - 3'd1)
                              : ((last_code == 3'd7) ? 3'd7 : last_code + 3'd1);
    assign last_sum = (track_count >= 6'(TrackSteps - TrackKeep)) ? track_sum + 8'(last_step)
                                                                  : track_sum;

    // Sequence the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            settle_count <= '0;
            stage <= '0;
            bit_index <= 2'd2;
            reads <= '0;
            lead <= '0;
            cal_state <= '0;
            all_states <= 1'b0;
            work <= MidCodes;
            codes <= {States{MidCodes}};
            track_count <= '0;
            track_sum <= '0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
        end else if (!cal_busy && !cal_done) begin
            if (wait_count == WaitWidth'(WaitCycles - 1)) begin
                // Read CAL_ALL and GAIN once, as the search starts
                cal_busy <= 1'b1;
                settle_count <= 2'(SettleCycles);
                all_states <= cal_all;
                cal_state <= cal_all ? 4'd0 : gain_state;
            end else begin
                wait_count <= wait_count + 1'b1;
            end
        end else if (cal_busy) begin
            if (settle_count != 2'd0) begin
                settle_count <= settle_count - 2'd1;
            end else if (!decide) begin
                reads <= reads_next;
                lead <= lead_next;
            end else if (stage == 3'(LastStage)) begin
                if (track_count != 6'(TrackSteps - 1)) begin
                    settle_count <= 2'(TrackSettleCycles);
                    work[3*LastStage +: 3] <= last_step;
                    track_sum <= last_sum;
                    track_count <= track_count + 6'd1;
                end else begin
                    // Store the state's codes with the last stage's rounded mean, and move on
                    for (int state = 0; state < States; state++)
                        if (cal_state == 4'(state))
                            codes[21*state +: 21] <= {3'((last_sum + 8'(TrackKeep / 2))
                                                         >> $clog2(TrackKeep)),
                                                      work[3*LastStage-1:0]};
                    work <= MidCodes;
                    settle_count <= 2'(SettleCycles);
                    track_sum <= '0;
                    track_count <= '0;
                    if (all_states && cal_state != LastState) begin
                        stage <= '0;
                        cal_state <= cal_state + 4'd1;
                    end else begin
                        cal_busy <= 1'b0;
                        cal_done <= 1'b1;
                    end
                end
            end else begin
                // Clear the bit on an output above zero, then set the next one
                if (above)
                    work[trim_index] <= 1'b0;
                if (bit_index != 2'd0)
                    work[trim_index - 5'd1] <= 1'b1;

                reads <= '0;
                lead <= '0;
                settle_count <= 2'(SettleCycles);

                if (bit_index != 2'd0) begin
                    bit_index <= bit_index - 2'd1;
                end else begin
                    bit_index <= 2'd2;
                    stage <= stage + 3'd1;
                end
            end
        end
    end

    // Map each code onto its three crossbars
    // The crossbars swap the legs below them, so each control is a difference of code bits.
    for (genvar index = 0; index < 7; index++) begin : gen_crossbar
        assign crossbar[3*index]   = trim[3*index];
        assign crossbar[3*index+1] = trim[3*index+1] ^ trim[3*index];
        assign crossbar[3*index+2] = trim[3*index+2] ^ trim[3*index+1];
    end

    // Select the state on GAIN, or the one under calibration
    // Codes and gain bits follow GAIN without a clock, so the chain sees one step when it changes.
    assign gain_state = (gain > 4'd11) ? 4'd11 : gain;
    assign selected = cal_busy ? cal_state : gain_state;
    always_comb begin
        stored = MidCodes;
        for (int state = 0; state < States; state++)
            if (gain_state == 4'(state))
                stored = codes[21*state +: 21];
    end
    assign trim = cal_busy ? work : stored;
    assign gain_high[4:0] = ~(5'b11111 << selected[3:1]);
    assign gain_high[5] = selected[0];

    // Select sense and input
    assign sel_1k = !cal_done || sense == 2'd0;
    assign sel_10k = cal_done && sense == 2'd1;
    assign sel_100k = cal_done && sense[1];
    assign in_on = cal_done;
    assign short_on = !cal_done;

    // Clock the comparators only while they are read
    // The centre one starts with the search, two settling cycles ahead of its first read.
    assign centre_en = cal_busy || cal_done;
    assign outer_en = cal_done;

endmodule
