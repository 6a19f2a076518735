// tb_boost_ctrl: self-checking bench of boost_ctrl (Icarus Verilog, -g2012).
//
// Three kinds of checks, all counted:
//   model      a cycle model of the specification runs beside the DUT and
//              the four outputs are compared 2 ps after every clock edge;
//   rules      properties that hold whatever the stimulus (arm never with
//              both selects, ready_en only with arm, ready_en blank+1 clocks
//              after arm, arm at most limit clocks, an early end only with
//              ready_en, arm rises only after an overlap clock or from cold),
//              checked on the sampled outputs alone;
//   directed   sequences with the expected clock of every output change,
//              among them ready pulses shorter than a clock at 16 phases,
//              each of which must end its boost (a limit ending is a miss).
// The random part uses a fixed seed and a fixed number of clocks, with short
// ready pulses between clock edges as well as long ones.
// Asynchronous inputs change at several phases of the clock, never exactly
// on the rising edge (there a simulator race, not a circuit, would decide).
// With a change between edges the synchronisers give a latency of exactly
// 3 rising edges from an input to the outputs.
//
// Last line: "N passed, M failed"; exit code 1 when M > 0.

`timescale 1ps / 1ps

module tb_boost_ctrl;

    localparam int TCLK = 31250;            // 32 MHz
    localparam int RANDOM_CLOCKS = 40000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0, data = 1'b0, ready = 1'b0;
    logic [5:0] limit = 6'd20;
    logic [2:0] blank = 3'd2;
    logic       sel_a, sel_b, arm, ready_en;

    always #(TCLK / 2) clk = ~clk;

    boost_ctrl dut (
        .clk, .rst_n, .en, .data, .ready, .limit, .blank,
        .sel_a, .sel_b, .arm, .ready_en
    );

    // ------------------------------------------------------------------
    // Check bookkeeping
    // ------------------------------------------------------------------
    int n_pass = 0, n_fail = 0;

    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            if (n_fail <= 20)
                $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic int lim_clocks(input logic [5:0] l);
        return (l == 0) ? 64 : int'(l);
    endfunction

    // ------------------------------------------------------------------
    // Reference model: the specification, clock by clock
    // ------------------------------------------------------------------
    typedef enum {M_OFF, M_OVERLAP, M_ARMED, M_HOLD} mstate_t;

    logic [2:0] m_sync1, m_sync2;          // {en, data, ready seen}
    bit         m_seen = 0;                // a ready edge while armed
    mstate_t    m_state;
    bit         m_branch;                  // targeted branch, 1 = B
    int         m_age;                     // clocks arm has been high
    bit         m_sel_a, m_sel_b, m_arm, m_ready_en;
    bit         m_en_s, m_data_s, m_ready_s;

    always @(posedge ready)
        if (rst_n && m_arm) m_seen = 1;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_sync1 = '0; m_sync2 = '0; m_seen = 0;
            m_state = M_OFF; m_branch = 0; m_age = 0;
            {m_sel_a, m_sel_b, m_arm, m_ready_en} = '0;
        end else begin
            {m_en_s, m_data_s, m_ready_s} = m_sync2;
            m_sync2 = m_sync1;
            m_sync1 = {en, data, m_seen};
            if (!m_en_s) begin
                m_state = M_OFF;
                {m_sel_a, m_sel_b, m_arm, m_ready_en} = '0;
            end else if (m_state == M_OFF) begin
                // cold start: select and arm together
                m_state = M_ARMED; m_branch = m_data_s; m_age = 1;
                m_sel_a = !m_data_s; m_sel_b = m_data_s;
                m_arm = 1; m_ready_en = 0;
            end else if (m_data_s != m_branch) begin
                // the old select stays up for this clock, the new one rises
                m_state = M_OVERLAP; m_branch = m_data_s;
                m_sel_a = 1; m_sel_b = 1; m_arm = 0; m_ready_en = 0;
            end else begin
                case (m_state)
                    M_OVERLAP: begin
                        m_state = M_ARMED; m_age = 1;
                        m_sel_a = !m_branch; m_sel_b = m_branch; m_arm = 1;
                    end
                    M_ARMED: begin
                        if ((m_ready_en && m_ready_s) || m_age >= lim_clocks(limit)) begin
                            m_state = M_HOLD; m_arm = 0; m_ready_en = 0;
                        end else begin
                            if (m_age == int'(blank) + 1) m_ready_en = 1;
                            m_age++;
                        end
                    end
                    default: ;
                endcase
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

    // ------------------------------------------------------------------
    // Rules on the outputs alone, sampled 2 ps after each clock edge
    // ------------------------------------------------------------------
    logic [3:0] p = '0;                    // previous sample {a, b, arm, ren}
    int         age = 0;                   // samples since arm rose
    int         n_cold = 0, n_overlap = 0, n_ready_end = 0, n_limit_end = 0;
    int         n_restart = 0, n_en_end = 0, n_chain = 0;
    int         n_pulse = 0, n_pulse_missed = 0, n_short = 0;

    always @(negedge rst_n) p = '0;

    always @(posedge clk) begin
        #2;
        if (rst_n) begin
            check(!(arm && sel_a && sel_b), "arm with both selects");
            check(!ready_en || arm, "ready_en without arm");
            check(!arm || (sel_a ^ sel_b), "arm without exactly one select");
            // arm rise: from cold (no select before) or after an overlap
            if (arm && !p[1]) begin
                check((p[3:2] == 2'b00) || (p[3:2] == 2'b11),
                      "arm rose neither from cold nor after an overlap");
                if (p[3:2] == 2'b11) n_overlap++; else n_cold++;
                age = 0;
            end else if (arm) age++;
            // ready_en rises blank+1 clocks after arm
            if (ready_en && !p[0])
                check(age == int'(blank) + 1,
                      $sformatf("ready_en %0d clocks after arm, expected %0d",
                                age, int'(blank) + 1));
            // arm fall: restart (overlap), en low, or end of the boost
            if (!arm && p[1]) begin
                if (sel_a && sel_b) n_restart++;
                else if (!sel_a && !sel_b) n_en_end++;
                else begin
                    check({sel_a, sel_b} == p[3:2], "branch changed at arm end");
                    check(age + 1 <= lim_clocks(limit),
                          $sformatf("arm high %0d clocks, limit %0d",
                                    age + 1, lim_clocks(limit)));
                    if (age + 1 == lim_clocks(limit) && !p[0]) n_limit_end++;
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

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------
    // Wait for the next rising edge, then phase ps (0 < phase < TCLK).
    task automatic at_phase(input int phase);
        @(posedge clk);
        #(phase);
    endtask

    // Sample point: 3 ps after the next rising edge, n times (after the
    // model and rule checks at 2 ps, so that trims set here reach them only
    // on the next clock).
    task automatic step(input int n = 1);
        repeat (n) begin
            @(posedge clk);
            #3;
        end
    endtask

    task automatic expect_out(input logic [3:0] v, input string what);
        check({sel_a, sel_b, arm, ready_en} === v,
              $sformatf("%s: got %b%b%b%b, expected %b",
                        what, sel_a, sel_b, arm, ready_en, v));
    endtask

    // Clocks from now until arm is sampled low, at most max.
    task automatic clocks_until_arm_low(output int n, input int max);
        n = 0;
        while (arm && n < max) begin
            step();
            n++;
        end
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

    // ------------------------------------------------------------------
    // Directed tests
    // ------------------------------------------------------------------
    int phases[4] = '{1, 7000, TCLK / 2, TCLK - 1};

    task automatic directed();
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
        blank = 3'd5;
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
        limit = 6'd40;
        blank = 3'd1;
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
            limit = 6'(3 + 7 * i);
            blank = 3'd1;
            data_edge(!data, phases[i], "edge for limit test");
            clocks_until_arm_low(n, 80);
            check(n == int'(limit),
                  $sformatf("limit ending after %0d clocks, limit %0d", n, int'(limit)));
            check(!ready_en && (sel_a ^ sel_b), "limit ending keeps the select");
        end
        // limit 1 with blank 0: arm one clock, ready_en never rises
        limit = 6'd1; blank = 3'd0;
        data_edge(!data, 11000, "edge limit 1");
        step();
        expect_out(data ? 4'b0100 : 4'b1000, "limit 1: arm one clock, no ready_en");
        // limit 0 means 64
        limit = 6'd0; blank = 3'd7;
        data_edge(!data, 25000, "edge limit 0");
        clocks_until_arm_low(n, 100);
        check(n == 64, $sformatf("limit 0 ends after %0d clocks, expected 64", n));

        // data edge during a boost: arm low for the overlap clock, then a
        // fresh blanking and limit count on the new branch
        limit = 6'd12; blank = 3'd4;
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

    // ------------------------------------------------------------------
    // Seeded random test
    // ------------------------------------------------------------------
    integer seed = 915;

    function automatic int rnd(input int m);
        return int'($unsigned($random(seed)) % m);
    endfunction

    task automatic random_run();
        int burst = 0;
        int en_low = 0;
        for (int c = 0; c < RANDOM_CLOCKS; c++) begin
            at_phase(1 + rnd(TCLK - 1));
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
            // en: rare; trims change only after en has been low for longer
            // than the synchroniser
            if (rnd(500) == 0) en = !en;
            en_low = en ? 0 : en_low + 1;
            if (en_low > 4 && rnd(4) == 0) begin
                limit = 6'(rnd(64));
                if (rnd(2) == 0) limit = 6'(2 + rnd(14));
                blank = 3'(rnd(8));
            end
            // reset: very rare, asserted and released between clock edges
            if (rnd(9000) == 0) begin
                rst_n = 0;
                at_phase(1 + rnd(TCLK - 1));
                rst_n = 1;
            end
        end
    endtask

    // ------------------------------------------------------------------
    initial begin
        directed();
        at_phase(1000);
        en = 0; data = 0; ready = 0; limit = 6'd20; blank = 3'd2;
        step(4);
        random_run();
        at_phase(1000);
        en = 0;
        step(4);
        expect_out(4'b0000, "end: en low clears all");
        // the random run must have reached every kind of event
        check(n_cold > 20, $sformatf("coverage: %0d cold starts", n_cold));
        check(n_overlap > 200, $sformatf("coverage: %0d overlaps", n_overlap));
        check(n_ready_end > 100, $sformatf("coverage: %0d ready endings", n_ready_end));
        check(n_limit_end > 20, $sformatf("coverage: %0d limit endings", n_limit_end));
        check(n_restart > 30, $sformatf("coverage: %0d restarts", n_restart));
        check(n_en_end > 5, $sformatf("coverage: %0d boosts ended by en", n_en_end));
        check(n_chain > 2, $sformatf("coverage: %0d chained overlaps", n_chain));
        check(n_short > 1000, $sformatf("coverage: %0d short ready pulses", n_short));
        check(n_pulse == 48 && n_pulse_missed == 0,
              $sformatf("short ready pulses: %0d driven, %0d missed", n_pulse, n_pulse_missed));
        $display("events: cold %0d, overlap %0d, ready end %0d, limit end %0d, restart %0d, en end %0d, chain %0d, short pulses %0d",
                 n_cold, n_overlap, n_ready_end, n_limit_end, n_restart, n_en_end, n_chain, n_short);
        $display("short ready pulses after blanking: %0d driven, %0d missed", n_pulse, n_pulse_missed);
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $finish_and_return(n_fail > 0 ? 1 : 0);
    end

endmodule
