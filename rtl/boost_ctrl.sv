// boost_ctrl: tone select and tail-current boost sequencer of Avelyn.
//
// One clock (clk, 32 MHz in use), asynchronous active-low reset rst_n.
// en and data come from other clock domains: each passes a two-flop
// synchroniser first. ready comes from the analog amplitude detector and may
// be a pulse shorter than a clock: a rising edge of ready while arm is high
// sets ready_seen at once (a flop clocked by ready, cleared while arm is
// low), and ready_seen passes the two-flop synchroniser in ready's place.
//
// Branch A is the space tone (data 0), branch B the mark tone (data 1).
//
//   en low             sel_a = sel_b = arm = ready_en = 0.
//   en rising          select the branch named by data and raise arm in the
//                      same clock (cold start: nothing to seed from).
//   data edge          the new select rises at once, the old one stays high
//                      for exactly one clock (make-before-break: the old tank
//                      seeds the new resonator), arm and ready_en are low in
//                      that clock; on the next clock the old select falls and
//                      arm rises.
//   after arm rises    ready_en rises blank+1 clocks later.
//   ready_seen &       the analog gate driver has already ended the boost on
//   ready_en           its own; arm and ready_en fall together (clean-up).
//                      A ready edge during blanking is kept, as the
//                      detector's latched READY is: the boost ends once
//                      ready_en is high.
//   limit              arm falls after limit clocks high if ready did not end
//                      it first (limit = 0 means 64, the largest).
//
// Arm is low for at least one clock between two boosts, so the analog latch
// that ends a boost is reset: a boost starts only from the cold start (arm
// was low while en was low) or from the overlap clock, and arm is low in
// every overlap clock. A data edge during a boost therefore drops arm for
// the overlap clock before the new boost arms.
//
// limit and blank are quasi-static trims read live: change them only while en
// is low. (The limit compare is ">=" so that a trim lowered during a boost
// still ends it on the next clock.)

module boost_ctrl (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, active low
    input  logic       en,        // asynchronous
    input  logic       data,      // asynchronous, 0 = space (A), 1 = mark (B)
    input  logic       ready,     // asynchronous, from the amplitude detector; may be a short pulse
    input  logic [5:0] limit,     // arm clocks before a limit ending, 0 = 64
    input  logic [2:0] blank,     // ready_en rises blank + 1 clocks after arm
    output logic       sel_a,
    output logic       sel_b,
    output logic       arm,
    output logic       ready_en
);

    // ---- ready pulse catcher ----
    // Clocked by ready itself and cleared while arm is low: a pulse shorter
    // than a clock, at any phase, is kept until the state machine has seen it.
    // arm comes straight from a flop, so the clear has no glitch.
    logic ready_seen, ready_clr_n;
    assign ready_clr_n = rst_n & arm;

    always_ff @(posedge ready or negedge ready_clr_n)
        if (!ready_clr_n)
            ready_seen <= 1'b0;
        else
            ready_seen <= 1'b1;

    // ---- synchronisers: two flops each ----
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

    // ---- state ----
    // branch: the branch now targeted (0 = A, 1 = B); it is the only select
    // high outside the overlap clock. count: clocks arm has been high,
    // 1 in the first clock of arm; 7 bits so that it reaches 64.
    logic       branch;
    logic [6:0] count;

    logic [6:0] limit_n, blank_n;
    assign limit_n = (limit == 6'd0) ? 7'd64 : {1'b0, limit};
    assign blank_n = {4'd0, blank} + 7'd1;

    logic edge_seen;      // synchronised data differs from the target
    assign edge_seen = (sel_a | sel_b) && (data_s != branch);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            branch   <= 1'b0;
            count    <= '0;
            sel_a    <= 1'b0;
            sel_b    <= 1'b0;
            arm      <= 1'b0;
            ready_en <= 1'b0;
        end else if (!en_s) begin
            // disabled: everything off
            sel_a    <= 1'b0;
            sel_b    <= 1'b0;
            arm      <= 1'b0;
            ready_en <= 1'b0;
            count    <= '0;
        end else if (!(sel_a | sel_b)) begin
            // cold start: select and arm in the same clock
            branch   <= data_s;
            sel_a    <= !data_s;
            sel_b    <= data_s;
            arm      <= 1'b1;
            ready_en <= 1'b0;
            count    <= 7'd1;
        end else if (edge_seen) begin
            // overlap clock: new select up, old select kept, boost off
            branch   <= data_s;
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
            if ((ready_s && ready_en) || count >= limit_n) begin
                // ready ending (clean-up) or limit ending
                arm      <= 1'b0;
                ready_en <= 1'b0;
            end else begin
                if (count == blank_n)
                    ready_en <= 1'b1;
                count <= count + 7'd1;
            end
        end

endmodule
