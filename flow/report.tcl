# Timing, electrical checks, area and power of the routed controller at one corner (openroad -exit -no_init).
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set scratch $::env(FLOW_SCRATCH)
set libs {
  slow    sg13g2_stdcell_slow_1p08V_125C.lib
  typical sg13g2_stdcell_typ_1p20V_25C.lib
  fast    sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

proc count_lines {file pattern} {
  set n 0
  set channel [open $file]
  while {[gets $channel line] >= 0} {
    if {[regexp -- $pattern $line]} { incr n }
  }
  close $channel
  return $n
}

# ---- LOAD ----
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libs $corner]
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Judged with the 5% derate whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- TIMING ----
if {$corner ne "typical"} {
  figure setup_slack_${corner}_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]
  figure hold_slack_${corner}_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]
  figure setup_violations_${corner} [sta::endpoint_violation_count max]
  figure hold_violations_${corner} [sta::endpoint_violation_count min]

  set checks $scratch/checks_$corner.rpt
  report_check_types -violators -max_slew -max_capacitance -max_fanout -min_pulse_width > $checks
  figure electrical_violations_${corner} [count_lines $checks {VIOLATED}]

  check_setup -verbose > $scratch/check_setup_$corner.rpt

  report_checks -path_delay max -group_path_count 5 -format full_clock > $scratch/setup_$corner.rpt
  report_checks -path_delay min -group_path_count 5 -format full_clock > $scratch/hold_$corner.rpt
}

# ---- AREA ----
# Standard cells only: filler cells are left out.
if {$corner eq "typical"} {
  set block [ord::get_db_block]
  set dbu [$block getDbUnitsPerMicron]
  set area 0.0
  set cells 0
  set flops 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} { continue }
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
    incr cells
    if {[$master isSequential]} { incr flops }
  }
  set die [$block getDieArea]
  figure logic_area_um2 [format %.1f $area]
  figure logic_cells $cells
  figure logic_flops $flops
  figure block_area_um2 [format %.1f [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]]
}

# ---- POWER ----
# READY rises once a bit at 250 kb/s (4 us), not once a clock: its clock is
# redefined with that period for power only. DATA alternates at 250 kb/s, one
# edge in 128 clocks; EN, rst_n and the trims are static.
create_clock -name ready -period 4000 [get_ports ready]
set_power_activity -input_ports [all_inputs -no_clocks] -activity 0
set_power_activity -input_ports [get_ports data] -activity [expr {1.0 / 128}] -clock [get_clocks clk]
set power [sta::design_power [sta::cmd_scene]]
set suffix [expr {$corner eq "typical" ? "" : "_$corner"}]
figure logic_power${suffix}_uw [format %.3f [expr {[lindex $power 3] * 1e6}]]
figure logic_leakage${suffix}_nw [format %.3f [expr {[lindex $power 2] * 1e9}]]
report_power > $scratch/power_$corner.rpt
