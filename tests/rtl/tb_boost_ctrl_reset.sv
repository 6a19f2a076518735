// Reset test of boost_ctrl: no output may be unknown from reset on.

`timescale 1ps / 1ps

module tb_boost_ctrl_reset;

    localparam int TCLK = 31250;

    // every input starts unknown
    logic       clk = 1'bx, rst_n = 1'bx;
    logic       en = 1'bx, data = 1'bx, ready = 1'bx;
    logic       mode = 1'bx, ook_tone = 1'bx;
    logic [5:0] limit = 'x;
    logic [2:0] blank = 'x;
    logic       sel_a, sel_b, arm, ready_en;
    bit         clock_on = 0, watching = 0;

    boost_ctrl dut (
        .clk, .rst_n, .en, .data, .mode, .ook_tone, .ready, .limit, .blank,
        .sel_a, .sel_b, .arm, .ready_en
    );

    always begin
        wait (clock_on);
        #(TCLK / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // CHECKS: check, at_phase, step, expect_out
    `include "tb_common.svh"

    // The reduction XOR is x when any bit is x or z. Icarus 13's $isunknown reads every
    // concatenation as unknown, so it is not used here.
    logic known;
    assign known = (^{sel_a, sel_b, arm, ready_en}) !== 1'bx;

    // at every output change and 2 ps after every clock edge, once reset has been asserted
    always @(sel_a, sel_b, arm, ready_en)
        if (watching) #0 check(known, $sformatf("output unknown: %b%b%b%b", sel_a, sel_b, arm, ready_en));

    always @(posedge clk) begin
        #2;
        if (watching) check(known, $sformatf("output unknown at a clock: %b%b%b%b",
                                               sel_a, sel_b, arm, ready_en));
    end

    // READY and DATA low and the mode and trims known at phase, then EN up at en_phase
    task automatic enable_with(input int phase, input logic m, input logic tone,
                               input logic [5:0] l, input logic [2:0] b, input int en_phase);
        at_phase(phase);
        ready = 1'b0;
        data = 1'b0;
        mode = m;
        ook_tone = tone;
        limit = l;
        blank = b;
        at_phase(en_phase);
        en = 1'b1;
    endtask

    initial begin
        // RESET FROM UNKNOWN
        // Reset clears every flop at once, before any clock, whatever the other inputs hold.
        #(TCLK / 3);
        rst_n = 1'b0;
        watching = 1;
        #1;
        expect_out(4'b0000, "reset asserted with no clock and every input unknown");
        clock_on = 1;
        step(4);
        expect_out(4'b0000, "reset held with the clock running, inputs unknown");

        // RELEASE WITH EN LOW
        // EN must be known from the release on. DATA, MODE, OOK_TONE, the trims and READY may
        // stay unknown while EN is low: the trims are loaded but not used, and READY's catcher
        // is held clear while arm is low.
        at_phase(TCLK / 4);
        en = 1'b0;
        at_phase(TCLK / 2);
        rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            at_phase(1000 + 3000 * k);
            ready = (k % 2) ? 1'bx : 1'b1;
            data = (k % 3) ? 1'bx : 1'b0;
        end
        step(3);
        expect_out(4'b0000, "en low with data, trims and ready unknown");

        // FSK FROM THE FIRST ENABLE
        enable_with(5000, 1'b0, 1'bx, 6'd6, 3'd1, 7000);   // OOK_TONE is not read in FSK
        step(3);
        expect_out(4'b1010, "FSK cold start on A");
        // trims and mode unknown while enabled: they are held from the enable
        mode = 1'bx;
        limit = 'x;
        blank = 'x;
        step(6);
        expect_out(4'b1000, "limit ending with the trims written unknown");
        at_phase(11000);
        data = 1'b1;
        step(4);
        expect_out(4'b0110, "FSK edge to B armed");
        step(1);
        at_phase(4000);
        ready = 1'b1;
        step(3);
        expect_out(4'b0100, "ready ending on B");

        // ASYNCHRONOUS RESET WHILE ENABLED
        at_phase(13000);
        ready = 1'b0;
        data = 1'b0;
        step(4);
        #(TCLK / 5);
        rst_n = 1'b0;
        #1;
        expect_out(4'b0000, "reset in a boost clears at once");
        en = 1'b0;
        data = 1'bx;
        ready = 1'bx;
        step(3);
        at_phase(TCLK / 2);
        rst_n = 1'b1;
        step(3);
        expect_out(4'b0000, "released again with en low");

        // OOK FROM AN ENABLE
        enable_with(3000, 1'b1, 1'b1, 6'd5, 3'd0, 3000);
        step(4);
        mode = 1'bx;
        ook_tone = 1'bx;
        limit = 'x;
        blank = 'x;
        expect_out(4'b0000, "OOK '0' after the enable");
        at_phase(20000);
        data = 1'b1;
        step(3);
        expect_out(4'b0110, "OOK '1' on B");
        step(5);
        expect_out(4'b0100, "OOK limit ending");
        at_phase(20000);
        data = 1'b0;
        step(3);
        expect_out(4'b0000, "OOK '0'");
        at_phase(1000);
        en = 1'b0;
        step(5);
        expect_out(4'b0000, "disabled");

        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail > 0 ? 1 : 0);
    end

endmodule
