# Boost controller constraints: 32 MHz clock, slow and fast corners, 5% derate.
current_design boost_ctrl

set clk_period 31.25

# ---- CLOCKS ----
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# READY clocks the pulse catcher (its D is tied high, so no path starts and
# ends in this domain); the period only sizes the crossing checks below.
create_clock -name ready -period $clk_period [get_ports ready]

# ---- DERATE ----
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- PORTS ----
set async_inputs  [get_ports {en data}]
set quiet_inputs  [get_ports {limit[*] blank[*] mode ook_tone}]
set outputs       [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 $outputs    ;# pF: a gate_drv input (up to 9 um of gate) and its wire

set_input_delay 0 -clock clk [get_ports rst_n]
set_input_delay 0 -clock clk $async_inputs
set_input_delay 0 -clock clk $quiet_inputs

# The gate driver must see every output within 10 ns of the clock edge, so
# that a select and the arm that follows it stay at least 21 ns apart.
set_output_delay [expr {$clk_period - 10.0}] -clock clk -max $outputs
set_output_delay 0 -clock clk -min $outputs

# ---- EXCEPTIONS ----
# en and data are asynchronous and pass two-flop synchronisers: their hold
# check means nothing, and a 5 ns bound keeps the two arrivals within a
# fraction of a clock of each other.
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_n must be released while en is low: a register that leaves reset a
# clock late then only delays a load that matters once en is high, so only
# its recovery is timed.
set_false_path -hold -from [get_ports rst_n]

# limit, blank, mode and ook_tone change only while en is low, and the
# controller takes them as the synchronised en rises, two clocks or more
# after EN.
set_multicycle_path 2 -setup -from $quiet_inputs
set_multicycle_path 1 -hold -from $quiet_inputs

# Crossings between clk and ready, each way: the pulse catcher into the
# synchroniser, and arm (and rst_n) into the catcher's asynchronous clear.
# Both are bounded to 5 ns from the launching register and not checked for hold.
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks ready] -to [get_clocks clk]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks ready]
set_false_path -hold -from [get_clocks ready] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks ready]
