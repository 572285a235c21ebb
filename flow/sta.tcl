set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_PLATFORM_DIR)

# DESIGN
define_corners slow fast
read_liberty -corner slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]

# SLACK
foreach corner {slow fast} {
  puts [format "sta corner %s setup_ns %.4f hold_ns %.4f" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}

# DESIGN RULES
# The violator report comes first: without it, the fanout count crashes OpenROAD 26Q2.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]

# DERATE
# Read back as the change of the worst register-launched arrival when the derate is removed.
# The launch clock has no source latency, so every delay of such a path is derated.
proc worst_arrival {corner delay args} {
  set path_end [lindex [find_timing_paths -path_delay $delay -corner $corner \
    -from [all_registers] -group_path_count 1 {*}$args] 0]
  if {$path_end eq ""} {
    error "no register-launched $delay path at the $corner corner"
  }
  return [list [$path_end data_arrival_time] [[$path_end path] pin]]
}

lassign [worst_arrival slow max] late_derated late_endpoint
lassign [worst_arrival fast min] early_derated early_endpoint
set_timing_derate -early 1.0
set_timing_derate -late 1.0
lassign [worst_arrival slow max -to $late_endpoint] late_plain
lassign [worst_arrival fast min -to $early_endpoint] early_plain
puts [format "sta derate late_pct %.4f early_pct %.4f" \
  [expr {100.0 * ($late_derated / $late_plain - 1.0)}] \
  [expr {100.0 * (1.0 - $early_derated / $early_plain)}]]

# VIOLATIONS
set drc_report [file join $::env(FLOW_OUT) final_drc.rpt]
drt::check_drc -output_file $drc_report -marker_name final_drc
set markers [[ord::get_db_block] findMarkerCategory final_drc]
if {$markers eq "NULL" || $markers eq ""} {
  error "the routing check left no markers category"
}
set placement [catch {check_placement -verbose} message]
puts [format "sta violations drc %d antenna %d slew %d capacitance %d fanout %d placement %d" \
  [$markers getMarkerCount] [check_antennas] $slew $capacitance $fanout $placement]
puts "sta done"
