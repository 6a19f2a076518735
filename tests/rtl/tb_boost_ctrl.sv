// Self-checking testbench of boost_ctrl against a cycle model (doc/boost_ctrl.md, Verification).

`timescale 1ps / 1ps

module tb_boost_ctrl;

    localparam int TCLK = 31250;            // 32 MHz
    localparam int RANDOM_CLOCKS = 60000;
    localparam int SKEW = 3000;             // a host's skew between two writes

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0, data = 1'b0, ready = 1'b0;
    logic       mode = 1'b0, ook_tone = 1'b0;
    logic [5:0] limit = 6'd20;
    logic [2:0] blank = 3'd2;
    logic       sel_a, sel_b, arm, ready_en;

    always #(TCLK / 2) clk = ~clk;

    boost_ctrl dut (
        .clk, .rst_n, .en, .data, .mode, .ook_tone, .ready, .limit, .blank,
        .sel_a, .sel_b, .arm, .ready_en
    );

    // CHECK BOOKKEEPING AND STIMULUS HELPERS: check, at_phase, step, expect_out
    `include "tb_common.svh"

    function automatic int lim_clocks(input logic [5:0] l);
        return (l == 0) ? 64 : int'(l);
    endfunction

    // REFERENCE MODEL
    // The controller's behaviour clock by clock: two-flop synchronisers, trims held from the
    // enable, FSK overlap, OOK keying, blanking, ready and limit endings.
    typedef enum {M_OFF, M_OVERLAP, M_ARMED, M_HOLD} mstate_t;

    logic [2:0] m_sync1, m_sync2;          // {en, data, ready seen}
    bit         m_seen = 0;                // a ready edge while armed
    mstate_t    m_state;
    bit         m_branch;                  // targeted branch, 1 = B
    int         m_age;                     // clocks arm has been high
    bit         m_sel_a, m_sel_b, m_arm, m_ready_en;
    bit         m_en_s, m_data_s, m_ready_s, m_want;
    bit         m_ook, m_tone;             // held from the enable
    logic [5:0] m_limit;
    logic [2:0] m_blank;
    int         n_ook_on = 0, n_ook_off = 0, n_fsk_cold = 0;

    always @(posedge ready)
        if (rst_n && m_arm) m_seen = 1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_sync1 = '0; m_sync2 = '0; m_seen = 0;
            m_state = M_OFF; m_branch = 0; m_age = 0;
            m_ook = 0; m_tone = 0; m_limit = '0; m_blank = '0;
            {m_sel_a, m_sel_b, m_arm, m_ready_en} = '0;
        end else begin
            {m_en_s, m_data_s, m_ready_s} = m_sync2;
            m_sync2 = m_sync1;
            m_sync1 = {en, data, m_seen};
            if (!m_en_s) begin
                m_state = M_OFF;
                {m_sel_a, m_sel_b, m_arm, m_ready_en} = '0;
                m_ook = mode; m_tone = ook_tone; m_limit = limit; m_blank = blank;
            end else if (m_ook && !m_data_s) begin
                if (m_state != M_OFF) n_ook_off++;
                m_state = M_OFF;
                {m_sel_a, m_sel_b, m_arm, m_ready_en} = '0;
            end else begin
                m_want = m_ook ? m_tone : m_data_s;
                if (m_state == M_OFF) begin
                    // cold start: select and arm together
                    if (m_ook) n_ook_on++; else n_fsk_cold++;
                    m_state = M_ARMED; m_branch = m_want; m_age = 1;
                    m_sel_a = !m_want; m_sel_b = m_want;
                    m_arm = 1; m_ready_en = 0;
                end else if (m_want != m_branch) begin
                    // the old select stays up for this clock, the new one rises
                    m_state = M_OVERLAP; m_branch = m_want;
                    m_sel_a = 1; m_sel_b = 1; m_arm = 0; m_ready_en = 0;
                end else begin
                    case (m_state)
                        M_OVERLAP: begin
                            m_state = M_ARMED; m_age = 1;
                            m_sel_a = !m_branch; m_sel_b = m_branch; m_arm = 1;
                        end
                        M_ARMED: begin
                            if ((m_ready_en && m_ready_s) || m_age >= lim_clocks(m_limit)) begin
                                m_state = M_HOLD; m_arm = 0; m_ready_en = 0;
                            end else begin
                                if (m_age == int'(m_blank) + 1) m_ready_en = 1;
                                m_age++;
                            end
                        end
                        default: ;
                    endcase
                end
            end
            if (!m_arm) m_seen = 0;
        end
    end

    always @(posedge clk) begin
        #2;
        check({sel_a, sel_b, arm, ready_en} ===
              {m_sel_a, m_sel_b, m_arm, m_ready_en},
              $sformatf("model: dut %b%b%b%b, model %b%b%b%b",
                        sel_a, sel_b, arm, ready_en,
                        m_sel_a, m_sel_b, m_arm, m_ready_en));
    end

    // RULES
    // Properties of the sampled outputs whatever the stimulus, read 2 ps after each clock edge
    // against the trims held from the last enable.
    logic [3:0] p = '0;                    // previous sample {a, b, arm, ren}
    int         age = 0;                   // samples since arm rose
    int         n_cold = 0, n_overlap = 0, n_ready_end = 0, n_limit_end = 0;
    int         n_restart = 0, n_drop = 0, n_chain = 0, n_full_end = 0, n_early_end = 0;
    int         n_pulse = 0, n_pulse_missed = 0, n_short = 0;

    always @(negedge rst_n) p = '0;

    always @(posedge clk) begin
        #2;
        if (rst_n) begin
            check(!(arm && sel_a && sel_b), "arm with both selects");
            check(!ready_en || arm, "ready_en without arm");
            check(!arm || (sel_a ^ sel_b), "arm without exactly one select");
            if (m_ook) begin
                check(!(sel_a && sel_b), "OOK: both selects");
                check(!(m_tone ? sel_a : sel_b), "OOK: a select other than the held tone");
            end
            // arm rise: from cold (no select before) or after an overlap
            if (arm && !p[1]) begin
                check((p[3:2] == 2'b00) || (p[3:2] == 2'b11),
                      "arm rose neither from cold nor after an overlap");
                if (p[3:2] == 2'b11) n_overlap++; else n_cold++;
                age = 0;
            end else if (arm) age++;
            // ready_en rises blank+1 clocks after arm
            if (ready_en && !p[0])
                check(age == int'(m_blank) + 1,
                      $sformatf("ready_en %0d clocks after arm, expected %0d",
                                age, int'(m_blank) + 1));
            // arm fall: restart (overlap), dropped (en low or an OOK '0'), or end of the boost
            if (!arm && p[1]) begin
                if (sel_a && sel_b) n_restart++;
                else if (!sel_a && !sel_b) n_drop++;
                else begin
                    check({sel_a, sel_b} == p[3:2], "branch changed at arm end");
                    check(age + 1 <= lim_clocks(m_limit),
                          $sformatf("arm high %0d clocks, limit %0d",
                                    age + 1, lim_clocks(m_limit)));
                    if (age + 1 == lim_clocks(m_limit)) n_full_end++; else n_early_end++;
                    if (age + 1 == lim_clocks(m_limit) && !p[0]) n_limit_end++;
                    else begin
                        check(p[0], "arm ended early without ready_en");
                        n_ready_end++;
                    end
                end
            end
            // both selects only after one select (overlap start) or in a
            // chain of overlaps (data changed again in the overlap clock)
            if (sel_a && sel_b) begin
                check(p[3] || p[2], "overlap from no select");
                if (p[3] && p[2]) n_chain++;
            end
        end
        p = {sel_a, sel_b, arm, ready_en};
    end

    // Clocks from now until arm is sampled low, at most max.
    task automatic clocks_until_arm_low(output int n, input int max);
        n = 0;
        while (arm && n < max) begin
            step();
            n++;
        end
    endtask

    // DATA at phase after the second edge from now, MODE and OOK_TONE skew ps from it (either
    // sign), never on a clock edge. Returns once both are written, at most SKEW after DATA,
    // with the time DATA changed.
    task automatic skewed_writes(input int phase, input int skew, input bit d, input bit m,
                                 input bit tone, output longint t_data);
        int t_mode;
        t_mode = TCLK + phase + skew;
        if (t_mode % TCLK == 0) t_mode++;
        @(posedge clk);
        fork
            begin #(TCLK + phase); data = d; t_data = $time; end
            begin #(t_mode); mode = m; ook_tone = tone; end
        join
    endtask

    // 3 ps after the n-th rising edge after time t (t never on an edge)
    task automatic after_edge(input longint t, input int n);
        longint e1;
        e1 = ((t - TCLK / 2) / TCLK + 1) * TCLK + TCLK / 2;
        #(e1 + (n - 1) * TCLK + 3 - $time);
    endtask

    // Enable from cold with the given data; returns 3 ps after arm rose.
    task automatic cold_start(input bit d, input int phase);
        at_phase(phase);
        data = d;
        en = 1;
        step(2);
        expect_out(4'b0000, "cold start: nothing before the 3rd edge");
        step();
        expect_out(d ? 4'b0110 : 4'b1010, "cold start: select and arm together");
    endtask

    // en low long enough for the synchroniser, new trims, then an FSK cold start
    task automatic reenable(input bit d, input logic [5:0] l, input logic [2:0] b, input int phase);
        at_phase(phase);
        en = 0;
        step(3);
        expect_out(4'b0000, "en low before new trims");
        limit = l;
        blank = b;
        mode = 0;
        cold_start(d, phase);
    endtask

    // Data edge; returns 3 ps after arm rose on the new branch.
    task automatic data_edge(input bit d, input int phase, input string tag);
        logic [1:0] sels;
        at_phase(phase);
        sels = {sel_a, sel_b};
        data = d;
        step(2);
        check({sel_a, sel_b} == sels, {tag, ": selects unchanged before the 3rd edge"});
        step();
        expect_out(4'b1100, {tag, ": overlap, both selects, arm low"});
        step();
        expect_out(d ? 4'b0110 : 4'b1010,
                   {tag, ": old select down, arm up one clock after the new"});
    endtask

    // OOK: en low, trims, then OOK on the given tone with data low; returns with en synchronised
    task automatic ook_enable(input bit tone, input logic [5:0] l, input logic [2:0] b);
        at_phase(TCLK / 5);
        en = 0;
        data = 0;
        step(3);
        limit = l;
        blank = b;
        mode = 1;
        ook_tone = tone;
        at_phase(TCLK / 7);
        en = 1;
        step(4);
        expect_out(4'b0000, "OOK enabled on a '0': no select");
    endtask

    // OOK '1' at phase: select and arm together at the 3rd edge, as an enable
    task automatic ook_one(input int phase, input string tag);
        at_phase(phase);
        data = 1;
        step(2);
        expect_out(4'b0000, {tag, ": nothing before the 3rd edge"});
        step();
        expect_out(ook_tone ? 4'b0110 : 4'b1010, {tag, ": select and arm at the 3rd edge"});
    endtask

    // OOK '0' at phase: select, arm and ready_en all low at the 3rd edge
    task automatic ook_zero(input int phase, input string tag);
        logic [3:0] prior;
        at_phase(phase);
        prior = {sel_a, sel_b, arm, ready_en};
        data = 0;
        step(2);
        expect_out(prior, {tag, ": unchanged before the 3rd edge"});
        step();
        expect_out(4'b0000, {tag, ": all low at the 3rd edge"});
    endtask

    // DIRECTED TESTS: FSK
    int phases[4] = '{1, 7000, TCLK / 2, TCLK - 1};

    // READY held at level: four OOK '1's on the given tone and four FSK edges, each boost ended
    // by the limit l with one select up
    task automatic ready_stuck(input bit level, input bit tone, input logic [5:0] l,
                               input logic [2:0] b);
        int n;
        string tag;
        tag = level ? "READY stuck high" : "READY stuck low";
        if (!level) ready = 0;
        ook_enable(tone, l, b);
        if (level) begin
            at_phase(9000);
            ready = 1;
        end
        for (int k = 0; k < 4; k++) begin
            ook_one(phases[k], {"OOK '1', ", tag});
            clocks_until_arm_low(n, 20);
            check(n == lim_clocks(l) && (sel_a ^ sel_b), $sformatf("%s: OOK limit ending after %0d clocks", tag, n));
            ook_zero(phases[3 - k], {"OOK '0', ", tag});
        end
        reenable(!tone, l, b, 7000);
        for (int k = 0; k < 4; k++) begin
            clocks_until_arm_low(n, 20);
            data_edge(!data, phases[k], {"FSK edge, ", tag});
            clocks_until_arm_low(n, 20);
            check(n == lim_clocks(l), $sformatf("%s: FSK limit ending after %0d clocks", tag, n));
        end
    endtask

    task automatic directed_fsk();
        int n;
        // reset with everything idle
        step(3);
        expect_out(4'b0000, "reset: all low");
        at_phase(TCLK / 3);
        rst_n = 1;

        // en rising at several phases, both branches: select and arm in the
        // same clock, ready_en blank+1 clocks after arm, en low clears all
        foreach (phases[i]) begin
            limit = 6'd40;
            blank = 3'(2 * i + 1);
            cold_start(i % 2, phases[i]);
            step(int'(blank));
            check(!ready_en, "ready_en not before blank+1 clocks");
            step();
            check(ready_en && arm, "ready_en blank+1 clocks after arm");
            at_phase(phases[3 - i]);
            en = 0;
            step(2);
            check(arm && ready_en, "en low not acted on before the 3rd edge");
            step();
            expect_out(4'b0000, "en low clears all");
            step(2);
        end

        // blank = 0: ready_en one clock after arm
        blank = 3'd0; limit = 6'd30;
        cold_start(0, 5000);
        step();
        expect_out(4'b1011, "blank 0: ready_en one clock after arm");

        // ready during blanking is kept, as the detector's latched READY is.
        // Blank 5: ready_en 6 clocks after arm; a one-clock ready pulse in
        // the second clock of arm ends the boost one clock after ready_en.
        reenable(0, 6'd30, 3'd5, 9000);
        step(8);
        data_edge(1, 20000, "edge A->B");
        at_phase(3000);
        ready = 1;
        at_phase(9000);
        ready = 0;
        step(2);
        check(arm && !ready_en, "ready during blanking: arm stays");
        step(2);
        check(arm && ready_en, "ready_en after blanking");
        step();
        expect_out(4'b0100, "ready during blanking ends the boost after ready_en");

        // ready after ready_en: arm and ready_en fall together, 3 edges after
        // ready at any phase, the select stays
        foreach (phases[i]) begin
            data_edge(!data, phases[i], "edge for ready test");
            step(7);
            check(ready_en, "ready_en up before the ready test");
            at_phase(phases[i]);
            ready = 1;
            step(2);
            check(arm && ready_en, "ready not acted on before the 3rd edge");
            step();
            expect_out(data ? 4'b0100 : 4'b1000,
                       "ready after ready_en: arm and ready_en fall together");
            step(2);
            check(!arm, "arm stays low after a ready ending");
            at_phase(phases[3 - i]);
            ready = 0;
            step(3);
        end

        // ready pulses shorter than a clock at 16 phases and three widths,
        // after blanking: each ends its boost three edges after the pulse
        reenable(data, 6'd40, 3'd1, 4000);
        step(4);
        for (int w = 0; w < 3; w++)
            for (int k = 0; k < 16; k++) begin
                int width = (w == 0) ? 300 : (w == 1) ? 9000 : TCLK - 1500;
                data_edge(!data, 4000, "edge for a short ready pulse");
                step(3);
                check(arm && ready_en, "short pulse: armed, ready_en up");
                at_phase(1 + k * (TCLK / 16));
                ready = 1;
                #(width);
                ready = 0;
                clocks_until_arm_low(n, 8);
                check(!arm && n <= 3,
                      $sformatf("short ready pulse (%0d ps at phase %0d/16) missed: arm still high %0d clocks later",
                                width, k, n));
                check(!arm && !ready_en && (sel_a ^ sel_b), "short pulse ending keeps the select");
                n_pulse++;
                if (arm) n_pulse_missed++;
                step(2);
            end

        // limit ending: arm high exactly limit clocks when ready never comes
        foreach (phases[i]) begin
            reenable(data, 6'(3 + 7 * i), 3'd1, phases[3 - i]);
            clocks_until_arm_low(n, 80);
            data_edge(!data, phases[i], "edge for limit test");
            clocks_until_arm_low(n, 80);
            check(n == int'(limit),
                  $sformatf("limit ending after %0d clocks, limit %0d", n, int'(limit)));
            check(!ready_en && (sel_a ^ sel_b), "limit ending keeps the select");
        end
        // limit 1 with blank 0: arm one clock, ready_en never rises
        reenable(data, 6'd1, 3'd0, 11000);
        data_edge(!data, 11000, "edge limit 1");
        step();
        expect_out(data ? 4'b0100 : 4'b1000, "limit 1: arm one clock, no ready_en");
        // limit 0 means 64
        reenable(data, 6'd0, 3'd7, 25000);
        clocks_until_arm_low(n, 100);
        check(n == 64, $sformatf("limit 0 ends the cold start after %0d clocks, expected 64", n));
        data_edge(!data, 25000, "edge limit 0");
        clocks_until_arm_low(n, 100);
        check(n == 64, $sformatf("limit 0 ends after %0d clocks, expected 64", n));

        // trims written while enabled act only at the next enable
        reenable(data, 6'd10, 3'd1, 6000);
        at_phase(14000);
        limit = 6'd20;
        blank = 3'd5;
        step();
        check(ready_en, "held blank: ready_en 2 clocks after arm, not 6");
        clocks_until_arm_low(n, 40);
        check(n == 8, $sformatf("held limit: cold start ended %0d clocks later, expected 8", n));
        data_edge(!data, 22000, "edge with held trims");
        step(2);
        check(ready_en, "held blank after an edge");
        clocks_until_arm_low(n, 40);
        check(n == 8, $sformatf("held limit after an edge: %0d clocks, expected 8", n));
        reenable(data, 6'd20, 3'd5, 30000);
        step(5);
        check(!ready_en, "new blank at the next enable");
        step();
        check(ready_en, "new blank: ready_en 6 clocks after arm");
        clocks_until_arm_low(n, 40);
        check(n == 14, $sformatf("new limit at the next enable: %0d more clocks, expected 14", n));

        // data edge during a boost: arm low for the overlap clock, then a
        // fresh blanking and limit count on the new branch
        reenable(data, 6'd12, 3'd4, 4000);
        step(20);
        data_edge(!data, 4000, "edge before restart");
        step(3);
        data_edge(!data, 17000, "restart during blanking");
        step(int'(blank));
        check(!ready_en, "restart: fresh blanking");
        step();
        check(ready_en, "restart: ready_en blank+1 clocks after the new arm");
        data_edge(!data, 29000, "restart after ready_en");
        clocks_until_arm_low(n, 40);
        check(n == 12, $sformatf("restart: fresh limit count, %0d clocks", n));

        // a data pulse one clock long: two overlap clocks (one per edge),
        // back to the first branch, then arm
        at_phase(2000);
        data = !data;
        at_phase(2000);
        data = !data;
        step(2);
        expect_out(4'b1100, "one-clock data pulse: overlap");
        step();
        expect_out(4'b1100, "one-clock data pulse: second overlap clock");
        step();
        expect_out(data ? 4'b0110 : 4'b1010,
                   "one-clock data pulse: arm on the first branch");

        // en low during a boost, then a data edge while disabled
        at_phase(8000);
        en = 0;
        step(3);
        expect_out(4'b0000, "en low during a boost clears all");
        at_phase(21000);
        data = !data;
        step(4);
        expect_out(4'b0000, "data edge while disabled does nothing");

        // en low during a boost at every eighth of the clock, in blanking and after it
        limit = 6'd30; blank = 3'd3;
        for (int k = 0; k < 16; k++) begin
            cold_start(k % 2, 1 + (k % 8) * (TCLK / 8));
            step(k < 8 ? 1 : 6);
            at_phase(1 + (k % 8) * (TCLK / 8));
            en = 0;
            step(2);
            check(arm, "en low mid-boost: arm until the 3rd edge");
            step();
            expect_out(4'b0000, "en low mid-boost clears all at the 3rd edge");
            step(2);
        end

        // asynchronous reset in the middle of a boost clears at once
        cold_start(1, 30000);
        step(2);
        #(TCLK / 3);
        rst_n = 1'b0;
        #1;
        expect_out(4'b0000, "async reset clears at once");
        en = 0;
        step(2);
        at_phase(TCLK / 4);
        rst_n = 1'b1;
        step(3);
        expect_out(4'b0000, "after reset with en low");
    endtask

    // DIRECTED TESTS: OOK
    task automatic directed_ook();
        int n;
        // '1' and '0' at every 32nd of the clock, both tones: the '1' acts at the same edge as an
        // enable would, the '0' drops everything at once
        for (int tone = 0; tone < 2; tone++) begin
            ook_enable(tone, 6'd40, 3'd2);
            for (int k = 0; k < 32; k++) begin
                ook_one(1 + k * (TCLK / 32), "OOK '1'");
                step(2);
                check(!ready_en, "OOK '1': ready_en not before blank+1 clocks");
                step();
                check(arm && ready_en, "OOK '1': ready_en blank+1 clocks after arm");
                if (k % 2) begin
                    // ready ending, the select stays
                    at_phase(1 + k * (TCLK / 32));
                    ready = 1;
                    step(3);
                    expect_out(tone ? 4'b0100 : 4'b1000, "OOK '1': ready ending keeps the select");
                    at_phase(TCLK / 2);
                    ready = 0;
                end
                step(k % 5);
                ook_zero(TCLK - 1 - k * (TCLK / 32), "OOK '0'");
                step(k % 3);
            end
        end

        // a '0' in blanking, a '0' after ready_en, then a '1' of one clock: the select and arm
        // rise for one clock and arm is low for at least one clock between two boosts
        ook_enable(0, 6'd40, 3'd4);
        ook_one(5000, "OOK '1' before a '0' in blanking");
        step();
        ook_zero(5000, "OOK '0' in blanking");
        ook_one(12000, "OOK '1' before a '0' after ready_en");
        step(6);
        check(ready_en, "ready_en up before the '0'");
        ook_zero(12000, "OOK '0' after ready_en");
        at_phase(20000);
        data = 1;
        at_phase(20000);
        data = 0;
        step(2);
        expect_out(4'b1010, "one-clock OOK '1': select and arm");
        step();
        expect_out(4'b0000, "one-clock OOK '1': dropped the next clock");
        at_phase(3000);
        data = 1;
        at_phase(3000);
        data = 0;
        at_phase(3000);
        data = 1;
        step();
        expect_out(4'b1010, "'1', '0', '1' one clock each: first boost");
        step();
        expect_out(4'b0000, "'1', '0', '1' one clock each: arm low one clock");
        step();
        expect_out(4'b1010, "'1', '0', '1' one clock each: second boost from cold");

        // READY stuck low: every '1' and every FSK edge ends at the limit
        ready_stuck(0, 1, 6'd9, 3'd1);
        // READY stuck high from before arm: no edge while armed, so every boost ends at the limit
        // (the gate driver has already ended it at ready_en)
        ready_stuck(1, 0, 6'd11, 3'd2);
        at_phase(9000);
        ready = 0;
    endtask

    // DIRECTED TESTS: MODE WRITES WHILE ENABLED
    // A host writes MODE and DATA together, MODE up to SKEW before or after DATA, at every 32nd
    // of the clock. The held mode makes the outputs follow DATA alone until the next enable.
    task automatic directed_mode_writes();
        longint t_data;
        int skews[3] = '{-SKEW, SKEW, 1};
        foreach (skews[j])
            for (int k = 0; k < 32; k++) begin
                int phase = 1 + k * (TCLK / 32);
                // OOK with tone A on, then MODE = FSK with DATA = 0: OOK stays and the '0' drops
                // tone A, with no FSK cold start and no tone B
                ook_enable(0, 6'd40, 3'd2);
                ook_one(phase, "OOK '1' before a mode write");
                step(k % 4);
                skewed_writes(phase, skews[j], 0, 0, 0, t_data);
                after_edge(t_data, 2);
                check(sel_a && !sel_b, "mode write: tone A kept until DATA is synchronised");
                after_edge(t_data, 3);
                expect_out(4'b0000, "mode write: the OOK '0' drops tone A");
                step(4);
                expect_out(4'b0000, "mode write: still off, FSK not taken while enabled");
                // the next enable takes FSK
                at_phase(phase);
                en = 0;
                step(3);
                cold_start(0, phase);

                // FSK on B, then MODE = OOK on tone A with DATA = 0: an FSK edge to A
                step(3);
                data_edge(1, phase, "FSK edge before a mode write");
                step(k % 4);
                skewed_writes(phase, skews[j], 0, 1, 0, t_data);
                after_edge(t_data, 2);
                check(!sel_a && sel_b, "mode write: tone B kept until DATA is synchronised");
                after_edge(t_data, 3);
                expect_out(4'b1100, "mode write: still FSK, overlap to A");
                step();
                expect_out(4'b1010, "mode write: still FSK, A armed");
                step(4);
                check(sel_a && !sel_b, "mode write: FSK holds A with DATA low, OOK not taken");
                // the next enable takes OOK: DATA low keys nothing, then a '1' keys tone A
                at_phase(phase);
                en = 0;
                step(3);
                at_phase(phase);
                en = 1;
                step(4);
                expect_out(4'b0000, "mode write: OOK at the next enable, '0' keys nothing");
                ook_one(phase, "mode write: OOK '1' after the next enable");
            end
    endtask

    // SEEDED RANDOM TEST
    integer seed = 915;
    int     n_mode_writes = 0, n_trim_writes = 0;

    function automatic int rnd(input int m);
        return int'($unsigned($random(seed)) % m);
    endfunction

    task automatic random_run();
        int burst = 0;
        int phase, skew;
        for (int c = 0; c < RANDOM_CLOCKS; c++) begin
            phase = 1 + rnd(TCLK - 1);
            at_phase(phase);
            // data: mostly slow edges, sometimes a burst of fast toggles
            if (burst > 0) begin
                burst--;
                if (rnd(2) == 0) data = !data;
            end else if (rnd(60) == 0) begin
                data = !data;
            end else if (rnd(1000) == 0) begin
                burst = 1 + rnd(6);
            end
            // ready: a detector that comes up while armed and goes down
            // after arm falls, plus rare glitches
            if (arm && rnd(6) == 0) ready = 1;
            else if (!arm && rnd(3) == 0) ready = 0;
            if (rnd(300) == 0) ready = !ready;
            // a ready pulse shorter than a clock, between two edges
            if (!ready && rnd(10) == 0) begin
                ready = 1;
                #(1 + rnd(TCLK / 2));
                ready = 0;
                n_short++;
            end
            // en: rare, often in a boost
            if (rnd(400) == 0) en = !en;
            // trims at any time; held while enabled
            if (rnd(150) == 0) begin
                limit = 6'(rnd(64));
                if (rnd(2) == 0) limit = 6'(2 + rnd(14));
                blank = 3'(rnd(8));
                if (en) n_trim_writes++;
            end
            // mode and tone with data, with up to SKEW between them, either first
            if (rnd(250) == 0) begin
                skew = 1 + rnd(SKEW);
                if ((phase + skew) % TCLK == 0) skew++;
                if (rnd(2) == 0) begin
                    mode = rnd(2); ook_tone = rnd(2);
                    #(skew);
                    data = rnd(2);
                end else begin
                    data = rnd(2);
                    #(skew);
                    mode = rnd(2); ook_tone = rnd(2);
                end
                if (en) n_mode_writes++;
            end
            // reset: very rare, asserted and released between clock edges
            if (rnd(9000) == 0) begin
                rst_n = 0;
                at_phase(1 + rnd(TCLK - 1));
                rst_n = 1;
            end
        end
    endtask

    // READY stuck for a stretch of random data: every boost that ends with its select kept
    // runs to the limit
    task automatic stuck_run(input bit level, input bit ook, input int clocks);
        int full0, early0;
        at_phase(TCLK / 3);
        en = 0;
        ready = level;
        step(3);
        mode = ook;
        ook_tone = rnd(2);
        limit = 6'(6 + rnd(10));
        blank = 3'(rnd(4));
        at_phase(TCLK / 5);
        en = 1;
        full0 = n_full_end;
        early0 = n_early_end;
        for (int c = 0; c < clocks; c++) begin
            at_phase(1 + rnd(TCLK - 1));
            if (rnd(40) == 0) data = !data;
        end
        at_phase(TCLK / 3);
        en = 0;
        step(3);
        check(n_early_end == early0 && n_full_end - full0 > clocks / 200,
              $sformatf("READY stuck %0d, %s: %0d boosts ended early, %0d at the limit",
                        level, ook ? "OOK" : "FSK", n_early_end - early0, n_full_end - full0));
        ready = 0;
    endtask

    initial begin
        directed_fsk();
        directed_ook();
        directed_mode_writes();
        for (int k = 0; k < 4; k++)
            stuck_run(k % 2, k / 2, 3000);
        at_phase(1000);
        en = 0; data = 0; ready = 0; mode = 0; ook_tone = 0; limit = 6'd20; blank = 3'd2;
        step(4);
        random_run();
        at_phase(1000);
        en = 0;
        step(4);
        expect_out(4'b0000, "end: en low clears all");
        // the whole run must have reached every kind of event
        check(n_cold > 20, $sformatf("coverage: %0d cold starts", n_cold));
        check(n_overlap > 200, $sformatf("coverage: %0d overlaps", n_overlap));
        check(n_ready_end > 100, $sformatf("coverage: %0d ready endings", n_ready_end));
        check(n_limit_end > 20, $sformatf("coverage: %0d limit endings", n_limit_end));
        check(n_restart > 30, $sformatf("coverage: %0d restarts", n_restart));
        check(n_drop > 5, $sformatf("coverage: %0d boosts dropped by en or an OOK '0'", n_drop));
        check(n_chain > 2, $sformatf("coverage: %0d chained overlaps", n_chain));
        check(n_short > 1000, $sformatf("coverage: %0d short ready pulses", n_short));
        check(n_ook_on > 200 && n_ook_off > 200,
              $sformatf("coverage: %0d OOK '1' and %0d OOK '0' acted on", n_ook_on, n_ook_off));
        check(n_mode_writes > 50 && n_trim_writes > 50,
              $sformatf("coverage: %0d mode and %0d trim writes while enabled",
                        n_mode_writes, n_trim_writes));
        check(n_pulse == 48 && n_pulse_missed == 0,
              $sformatf("short ready pulses: %0d driven, %0d missed", n_pulse, n_pulse_missed));
        $display("events: cold %0d (FSK %0d, OOK %0d), overlap %0d, ready end %0d, limit end %0d, restart %0d, dropped %0d (OOK '0' %0d), chain %0d, short pulses %0d",
                 n_cold, n_fsk_cold, n_ook_on, n_overlap, n_ready_end, n_limit_end, n_restart,
                 n_drop, n_ook_off, n_chain, n_short);
        $display("writes while enabled: mode %0d, trims %0d", n_mode_writes, n_trim_writes);
        $display("short ready pulses after blanking: %0d driven, %0d missed", n_pulse, n_pulse_missed);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail > 0 ? 1 : 0);
    end

endmodule
