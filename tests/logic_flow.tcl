set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

set passed 0
set failed 0

proc report {name ok detail} {
  global passed failed
  if {$ok} {
    incr passed
    puts "pass  $name"
  } else {
    incr failed
    puts "FAIL  $name: $detail"
  }
}

proc figure {output name} {
  if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
    return ""
  }
  return $value
}

# Runs a figure script on case files; returns {status output}.
proc figures {script args} {
  global root cases
  set paths [lmap case $args {file join $cases $case}]
  set status [catch {exec tclsh [file join $root $script] {*}$paths 2>@1} output]
  return [list $status $output]
}

proc expect {name script cases expected} {
  lassign [figures $script {*}$cases] status output
  set ok [expr {$status == 0}]
  foreach {figure value tolerance} $expected {
    set got [figure $output $figure]
    if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
      set ok 0
    }
  }
  report $name $ok $output
}

proc refuse {name script cases} {
  lassign [figures $script {*}$cases] status output
  report $name [expr {$status != 0 && ![regexp { = } $output]}] $output
}

# LOGIC FIGURES
expect logic_known_answer tb/figures.tcl {logic_bench_failures.log logic_reset_unknown.log} {
  failures 2 0  unknown_outputs 3 0
}
expect logic_clean tb/figures.tcl {logic_bench_clean.log logic_reset_clean.log} {
  failures 0 0  unknown_outputs 0 0
}
refuse logic_bench_crashed tb/figures.tcl {logic_bench_crashed.log logic_reset_clean.log}
refuse logic_bench_garbled tb/figures.tcl {logic_bench_garbled.log logic_reset_clean.log}
refuse logic_bench_miscounted tb/figures.tcl {logic_bench_miscount.log logic_reset_clean.log}
refuse logic_reset_no_word tb/figures.tcl {logic_bench_clean.log logic_reset_no_word.log}
refuse logic_reset_missing tb/figures.tcl {logic_bench_clean.log no_such_case.log}
refuse logic_reset_is_bench_log tb/figures.tcl {logic_bench_clean.log logic_bench_clean.log}

# FLOW FIGURES
expect flow_known_answer flow/figures.tcl flow_sta_known.log {
  violations 0 0  setup_slack_ns 4.377 1e-9  hold_slack_ns 0.1157 1e-9
  derate_pct 5.0 1e-9
}
expect flow_setup_slow_hold_fast flow/figures.tcl flow_sta_setup_slow_hold_fast.log {
  violations 5 0  setup_slack_ns -0.2 1e-9  hold_slack_ns 0.01 1e-9
  derate_pct 4.8 1e-9
}
expect flow_setup_fast_hold_slow flow/figures.tcl flow_sta_setup_fast_hold_slow.log {
  violations 7 0  setup_slack_ns -0.125 1e-9  hold_slack_ns -0.03 1e-9
  derate_pct 4.9 1e-9
}
refuse flow_missing_corner flow/figures.tcl flow_sta_missing_corner.log
refuse flow_garbled_slack flow/figures.tcl flow_sta_garbled.log
refuse flow_unfinished flow/figures.tcl flow_sta_unfinished.log
refuse flow_missing_report flow/figures.tcl no_such_case.log

# LATCH CHECK
# The latch target must pass on the design and fail on an enable latch of either form.
proc latches {args} {
  global root
  set status [catch {exec make -s -C $root latches {*}$args 2>@1} output]
  return [list $status $output]
}
lassign [latches] status output
report latch_free_design [expr {$status == 0}] $output
lassign [latches LATCH_RTL=[file join $cases logic_latch_star.sv] LATCH_TOP=logic_latch_star] status output
report latch_found [expr {$status != 0 && [regexp {selection is not empty} $output]}] $output
lassign [latches LATCH_RTL=[file join $cases logic_latch.sv] LATCH_TOP=logic_latch] status output
report latch_in_always_comb_found [expr {$status != 0 && [regexp {check -assert} $output]}] $output

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
