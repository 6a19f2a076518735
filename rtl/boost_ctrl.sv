// Tone select and tail-current boost sequencer of Avelyn (doc/boost_ctrl.md).

module boost_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       en,        // asynchronous
    input  logic       data,      // asynchronous
    input  logic       mode,      // 0 FSK, 1 OOK, held from the enable
    input  logic       ook_tone,  // OOK branch, 0 A, 1 B, held from the enable
    input  logic       ready,     // asynchronous, may be a short pulse
    input  logic [5:0] limit,     // arm clocks before a limit ending (0 = 64), held
    input  logic [2:0] blank,     // ready_en rises blank + 1 clocks after arm, held
    output logic       sel_a,
    output logic       sel_b,
    output logic       arm,
    output logic       ready_en
);

    // READY PULSE CATCHER
    // A flop clocked by READY itself keeps a pulse shorter than a clock until the state machine
    // has seen it. Its clear comes straight from the arm flop, so it has no glitch.
    logic ready_seen, ready_clear_n;
    assign ready_clear_n = rst_n & arm;

    always_ff @(posedge ready or negedge ready_clear_n)
        if (!ready_clear_n)
            ready_seen <= 1'b0;
        else
            ready_seen <= 1'b1;

    // SYNCHRONISERS
    logic [2:0] sync1, sync2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
        end else begin
            sync1 <= {en, data, ready_seen};
            sync2 <= sync1;
        end

    logic en_s, data_s, ready_s;
    assign {en_s, data_s, ready_s} = sync2;

    // HELD TRIMS
    // Loaded at every clock while the synchronised enable is low and frozen while it is high, so
    // a write while enabled acts at the next enable. MODE and DATA written together with skew
    // would otherwise land a clock apart and drop or swap the tone for a clock.
    logic       ook, tone;
    logic [5:0] limit_held;
    logic [2:0] blank_held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ook        <= 1'b0;
            tone       <= 1'b0;
            limit_held <= '0;
            blank_held <= '0;
        end else if (!en_s) begin
            ook        <= mode;
            tone       <= ook_tone;
            limit_held <= limit;
            blank_held <= blank;
        end

    // TARGET
    // FSK keeps a branch selected and follows DATA. OOK selects its held branch while DATA is high.
    logic keyed, target;
    assign keyed  = !ook || data_s;
    assign target = ook ? tone : data_s;

    logic [6:0] limit_n, blank_n;
    assign limit_n = (limit_held == 6'd0) ? 7'd64 : {1'b0, limit_held};
    assign blank_n = {4'd0, blank_held} + 7'd1;

    // STATE
    logic       branch;     // the branch now targeted, the only select outside an overlap
    logic [6:0] count;      // clocks arm has been high, 1 in its first clock

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            branch   <= 1'b0;
            count    <= '0;
            sel_a    <= 1'b0;
            sel_b    <= 1'b0;
            arm      <= 1'b0;
            ready_en <= 1'b0;
        end else if (!en_s || !keyed) begin
            // disabled, or an OOK '0': the tail turns off with its select
            sel_a    <= 1'b0;
            sel_b    <= 1'b0;
            arm      <= 1'b0;
            ready_en <= 1'b0;
            count    <= '0;
        end else if (!(sel_a | sel_b)) begin
            // cold start: select and arm in the same clock
            branch   <= target;
            sel_a    <= !target;
            sel_b    <= target;
            arm      <= 1'b1;
            ready_en <= 1'b0;
            count    <= 7'd1;
        end else if (target != branch) begin
            // overlap clock (FSK only): new select up, old select kept, boost off
            branch   <= target;
            sel_a    <= 1'b1;
            sel_b    <= 1'b1;
            arm      <= 1'b0;
            ready_en <= 1'b0;
            count    <= '0;
        end else if (sel_a & sel_b) begin
            // end of overlap: old select down, arm the new branch
            sel_a    <= !branch;
            sel_b    <= branch;
            arm      <= 1'b1;
            count    <= 7'd1;
        end else if (arm) begin
            // ready ending (clean-up after the gate driver) or limit ending
            if ((ready_s && ready_en) || count >= limit_n) begin
                arm      <= 1'b0;
                ready_en <= 1'b0;
            end else begin
                if (count == blank_n)
                    ready_en <= 1'b1;
                count <= count + 7'd1;
            end
        end

endmodule
