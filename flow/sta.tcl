# one corner's Liberty in its own session, on the final database and parasitics
set results $::env(FLOW_RESULTS)
set report $::env(STA_REPORT)
set derate 0.05

read_liberty $::env(STA_LIB)
read_db $results/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the derate again after the SDC, so that the figures carry it whatever the SDC says
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind [expr {1 - $derate}]
  set_timing_derate -late $kind [expr {1 + $derate}]
}

# clock gating checks
# both gates must carry a setup and a hold check at GATE, or the worst slack could leave them out
set gates [get_cells -filter "ref_name == sky130_fd_sc_hd__dlclkp_1" *]
if { [llength $gates] != 2 } {
  error "expected 2 dlclkp_1 cells, found [llength $gates]"
}
set gate_setup 1e30
set gate_hold 1e30
foreach gate $gates {
  set pin [get_pins -of_objects $gate -filter "lib_pin_name == GATE"]
  set setup [get_property $pin slack_max]
  set hold [get_property $pin slack_min]
  if { ![string is double -strict $setup] || ![string is double -strict $hold] || abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "[get_full_name $pin] has no gating check"
  }
  set gate_setup [expr {min($gate_setup, $setup)}]
  set gate_hold [expr {min($gate_hold, $hold)}]
}

set out [open $report w]
puts $out "# sopxo_ctrl, 6_final with its SPEF, [file tail $::env(STA_LIB)]"
puts $out "derate_pct = [expr {100 * $derate}]"
puts $out [format "setup_slack_ns = %.4f" [expr {[sta::worst_slack_cmd max] * 1e9}]]
puts $out [format "hold_slack_ns = %.4f" [expr {[sta::worst_slack_cmd min] * 1e9}]]
puts $out [format "gate_setup_slack_ns = %.4f" $gate_setup]
puts $out [format "gate_hold_slack_ns = %.4f" $gate_hold]
close $out

# paths for reading
set paths [file rootname $report]_paths.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $paths
check_setup -verbose >> $paths
