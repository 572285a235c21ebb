set root [file dirname [file dirname [file normalize [info script]]]]
set config [file join $root benches crossings.toml]

lassign $argv out benches crossings jobs
if {$out eq "" || $benches eq "" || $crossings eq ""} {
  puts stderr "usage: tclsh benches/crossings.tcl OUT_FOLDER \"BENCH ...\" \"CROSSING ...\" \[JOBS\]"
  exit 2
}
if {$jobs eq ""} {
  set jobs 2
}
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]

# Figures shown for each bench; every one must be printed by each run.
set shown {
  startup    {settle_us dac_settle_us vce_max_v leak_pct code_err_lsb}
  stab       {pm_core_deg pm_ctat_deg}
  dac        {lsb_na inl_max_lsb}
  levels     {lsup_delay_ns lsup_skew_ns lsdn_delay_ns}
  comparator {t_decide_ns}
  shaper     {residue_err_lsb}
}

# RUNS
# One signoff run for each bench and crossing, so that each row line names one crossing.
file mkdir $out
foreach bench $benches {
  if {![dict exists $shown $bench]} {
    puts stderr "crossings: no figures listed for bench '$bench'"
    exit 2
  }
  foreach crossing $crossings {
    set log [file join $out $bench.$crossing.log]
    set status [catch {exec $signoff sim $config $bench --corner $crossing --samples 0 -j $jobs \
        --out [file join $out runs $bench.$crossing] >& $log}]
    set channel [open [file join $out $bench.$crossing.status] w]
    puts $channel $status
    close $channel
  }
}

# TABLE
set failures 0
set missed 0
foreach bench $benches {
  set names [dict get $shown $bench]
  puts ""
  puts [format "%-28s %s" $bench [join [lmap name $names {format %-14s $name}] " "]]
  foreach crossing $crossings {
    set log [file join $out $bench.$crossing.log]
    set channel [open $log r]
    set lines [split [read $channel] "\n"]
    close $channel
    set runs 0
    foreach line $lines {
      set pattern "^[string map {. \\.} $bench] [string map {. \\.} $crossing]"
      if {![regexp "$pattern\\M(\[^:\]*): (.*)\$" $line -> where payload]} {
        continue
      }
      incr runs
      set label "$crossing$where"
      set values [dict create]
      foreach pair [split $payload ","] {
        if {[regexp {^\s*([A-Za-z_0-9]+)=(\S+)\s*$} $pair -> name value]} {
          dict set values $name $value
        }
      }
      if {[dict size $values] == 0} {
        puts [format "%-28s FAILED: %s" $label [string range $payload 0 150]]
        incr failures
        continue
      }
      set cells {}
      foreach name $names {
        if {[dict exists $values $name]} {
          lappend cells [format %-14s [dict get $values $name]]
        } else {
          lappend cells [format %-14s missing]
          incr failures
        }
      }
      puts [format "%-28s %s" $label [join $cells " "]]
    }
    if {$runs == 0} {
      puts [format "%-28s FAILED: no run reported, see %s" $crossing $log]
      incr failures
    }
    set channel [open [file join $out $bench.$crossing.status] r]
    set status [string trim [read $channel]]
    close $channel
    if {$status != 0} {
      puts "    signoff sim ended with an error, see $log"
      incr failures
    }
    foreach line $lines {
      if {[string match "row *" $line]} {
        puts "    $line"
        if {[regexp {^row [^,]+, (missed|not measured)} $line]} {
          incr missed
        }
      }
    }
  }
}

puts ""
puts "$failures runs or figures failed, $missed rows missed or not measured"
exit [expr {$failures > 0 || $missed > 0}]
