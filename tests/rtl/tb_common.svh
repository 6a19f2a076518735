// Included inside each controller bench's module: its check counts and the clock-step helpers.
// Needs the bench's clk, sel_a, sel_b, arm and ready_en.

int n_pass = 0, n_fail = 0;

task automatic check(input bit ok, input string what);
    if (ok) n_pass++;
    else begin
        n_fail++;
        if (n_fail <= 20)
            $display("FAIL at %0t ps: %s", $time, what);
    end
endtask

// Wait for the next rising edge, then phase ps (0 < phase < TCLK).
task automatic at_phase(input int phase);
    @(posedge clk);
    #(phase);
endtask

// Sample point 3 ps after the next rising edge, n times: after the model and the rules at
// 2 ps, so that an input written here reaches them only at the next clock.
task automatic step(input int n = 1);
    repeat (n) begin
        @(posedge clk);
        #3;
    end
endtask

task automatic expect_out(input logic [3:0] v, input string what);
    check({sel_a, sel_b, arm, ready_en} === v,
          $sformatf("%s: got %b%b%b%b, expected %b", what, sel_a, sel_b, arm, ready_en, v));
endtask
