set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches figures.tcl]
set cases [file join $root tests cases]
set known_misses {}                ;# cases that fail and are listed, not counted

set passed 0
set failed 0
set missed 0

# Runs the figure script on a case file; returns {status output}.
proc figures {bench case} {
  global script cases
  set status [catch {exec tclsh $script $bench [file join $cases $case] 2>@1} output]
  return [list $status $output]
}

proc figure {output name} {
  if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
    return ""
  }
  return $value
}

proc near {value expected tolerance} {
  expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc report {name ok detail} {
  global passed failed missed known_misses
  if {$ok} {
    incr passed
    puts "pass  $name"
  } elseif {$name in $known_misses} {
    incr missed
    puts "miss  $name (listed): $detail"
  } else {
    incr failed
    puts "FAIL  $name: $detail"
  }
}

# Checks that a case gives the expected figures.
proc expect {name bench case expected} {
  lassign [figures $bench $case] status output
  set ok [expr {$status == 0}]
  foreach {figure value tolerance} $expected {
    if {![near [figure $output $figure] $value $tolerance]} {
      set ok 0
    }
  }
  report $name $ok $output
}

# Checks that a case is refused.
proc refuse {name bench case} {
  lassign [figures $bench $case] status output
  report $name [expr {$status != 0 && ![regexp {= } $output]}] $output
}

# TOP
expect top_known_answer top top_typical.log {
  mean_code 7.25 1e-9  code_err_lsb 0.25 1e-9  code_spread 1 0  idd_ua 20 1e-9
}
expect top_cold_nominal top top_cold.log {
  mean_code 0.75 1e-9  code_err_lsb 0.159091 1e-6  idd_ua 15 1e-9
}
refuse top_missing_conversion top top_missing.log
refuse top_garbled_code top top_garbled.log
refuse top_no_file top no_such_case.log

# RESIDUE TRAJECTORY
expect residue_alternating top top_residue_alternating.log {mean_code 7.5 1e-9  residue_span_lsb 0.5 1e-9}
expect residue_pairs_double top top_residue_pairs.log {mean_code 7.5 1e-9  residue_span_lsb 1.0 1e-9}
expect residue_swing top top_residue_swing.log {mean_code 7.0625 1e-9  residue_span_lsb 2.8125 1e-9}
expect residue_swing_reversed top top_residue_swing_reversed.log {mean_code 7.0625 1e-9  residue_span_lsb 2.8125 1e-9}
refuse residue_missing_conversion top top_residue_missing.log
refuse residue_gap_in_numbers top top_residue_gap.log
refuse residue_repeated_number top top_residue_repeat.log
refuse residue_garbled_number top top_residue_garbled.log

# COMPARATOR
expect comparator_worst_negative comparator comparator_negative_slower.log {t_decide_ns 45 1e-9}
expect comparator_worst_positive comparator comparator_positive_slower.log {t_decide_ns 45 1e-9}
expect comparator_wrong_sign comparator comparator_wrong_sign.log {t_decide_ns 999 0}
refuse comparator_one_sign comparator comparator_one_sign.log

# OFFSET
expect offset_positive offset offset_positive.log {offset_lsb 0.5 1e-9  offset_bracket_lsb 0.0450205 1e-6}
expect offset_negative offset offset_negative.log {offset_lsb -1.2 1e-9  offset_bracket_lsb 0.0409277 1e-6}
expect offset_pairs_rising offset offset_pairs_rising.log {offset_lsb -0.279673 1e-6}
expect offset_pairs_falling offset offset_pairs_falling.log {offset_lsb -0.279673 1e-6}
refuse offset_one_decision offset offset_one_decision.log
refuse offset_crossed offset offset_crossed.log
refuse offset_unresolved offset offset_unresolved.log
refuse offset_wide_bracket offset offset_wide.log
refuse offset_no_lsb offset offset_no_lsb.log
refuse offset_garbled offset offset_garbled.log
refuse offset_no_file offset no_such_case.log

# SHAPER
expect shaper_worst_code0 shaper shaper_code0_worse.log {residue_err_lsb 0.0272851 1e-6}
expect shaper_worst_code15 shaper shaper_code15_worse.log {residue_err_lsb 0.0409277 1e-6}
refuse shaper_one_code shaper shaper_one_code.log
refuse shaper_garbled shaper shaper_garbled.log

# TRIM
expect trim_known_answer trim trim_linear.log {
  trim_up_k 26.4 1e-6  trim_down_k -24.75 1e-6  trim_step_min_k 1.65 1e-6  trim_monotonic 1 0
}
expect trim_not_monotonic trim trim_nonmonotonic.log {trim_step_min_k -1.65 1e-6  trim_monotonic 0 0}
expect trim_steps_low_high trim trim_uneven.log {trim_step_min_k 1.1 1e-6  trim_step_max_k 2.75 1e-6}
expect trim_steps_high_low trim trim_uneven_swapped.log {trim_step_min_k 1.1 1e-6  trim_step_max_k 2.75 1e-6}
refuse trim_missing_word trim trim_missing.log

# DAC
expect dac_known_answer dac dac_known.log {
  lsb_na 73.3 1e-6  inl_worst_lsb 0.05 1e-6  inl_code 8 0  inl_max_lsb 0.05 1e-6  inl_k 0.55 1e-6
}
expect dac_gain_removed dac dac_gain.log {lsb_na 80 1e-6  inl_max_lsb 0 1e-9}
expect dac_worst_second dac dac_worst_second.log {inl_worst_lsb -0.06 1e-6  inl_code 10 0  inl_k 0.66 1e-6}
expect dac_worst_first dac dac_worst_first.log {inl_worst_lsb -0.06 1e-6  inl_code 5 0  inl_k 0.66 1e-6}
refuse dac_missing_code dac dac_missing.log
refuse dac_garbled_current dac dac_garbled.log
refuse dac_sample_moved dac dac_moved.log
refuse dac_no_file dac no_such_case.log

# SWEEP
# Run folders as signoff leaves them, one for each {temperature case} pair, in a scratch folder.
proc sweep {name runs temperatures} {
  global root cases
  set out [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "veetad_sweep_[pid]_$name"]
  file delete -force $out
  foreach {temperature case} $runs {
    set folder [file join $out spec top "tt_temp_$temperature"]
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel "* sweep test\n.temp $temperature"
    close $channel
    file copy [file join $cases $case] [file join $folder top.log]
  }
  set status [catch {exec tclsh [file join $root benches sweep.tcl] $out $temperatures 2>@1} output]
  file delete -force $out
  return [list $status $output]
}

lassign [sweep known {-40 top_cold.log 27 top_typical.log} -40,27] status output
report sweep_known_answer [expr {$status == 0 && [regexp -line {^-40\.0 C +0\.7500 +0\.9091 +-0\.1591 +1 +yes$} $output]
    && [regexp -line {^27\.0 C +7\.2500 +7\.0000 +\+0\.2500 +1 +yes$} $output]}] $output
lassign [sweep missing {27 top_typical.log} 27,105] status output
report sweep_missing_temperature [expr {$status != 0 && [regexp -line {^105\.0 C .* no \(no run at this temperature\)$} $output]}] $output
lassign [sweep garbled {27 top_typical.log 50 top_garbled.log} 27,50] status output
report sweep_garbled_run [expr {$status != 0 && [regexp -line {^50\.0 C .* no \(} $output]}] $output

puts "$passed passed, $failed failed"
if {$missed > 0} {
  puts "$missed listed misses"
}
exit [expr {$failed > 0}]
