# A log that lacks its closing line, or disagrees with it, prints no figure and exits 1.
proc fail {message} {
  puts stderr "logic figures: $message"
  exit 1
}

proc read_log {path} {
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc count {text what} {
  if {![string is integer -strict $text] || $text < 0} {
    fail "$what is not a count: '$text'"
  }
  return [expr {int($text)}]
}

# BENCH
# Every 'check NAME pass|FAIL: detail' line counts, and the closing line must agree with them.
proc bench_failures {log} {
  set checks 0
  set failures 0
  set closing {}
  foreach line [split $log "\n"] {
    if {[regexp {^(FATAL|ERROR|model:)} $line]} {
      fail "the bench stopped: $line"
    }
    if {[string match "check *" $line]} {
      if {![regexp {^check (\S+) (pass|FAIL): } $line -> name verdict]} {
        fail "garbled check line '$line'"
      }
      incr checks
      if {$verdict eq "FAIL"} {
        incr failures
      }
    } elseif {[string match "logic_bench done*" $line]} {
      lappend closing $line
    }
  }
  if {[llength $closing] != 1} {
    fail "expected one closing line of the bench, found [llength $closing]"
  }
  if {![regexp {^logic_bench done checks (\S+) failures (\S+)$} [lindex $closing 0] -> total failed]} {
    fail "garbled closing line '[lindex $closing 0]'"
  }
  set total [count $total checks]
  set failed [count $failed failures]
  if {$total == 0} {
    fail "the bench ran no check"
  }
  if {$total != $checks || $failed != $failures} {
    fail "closing line gives $total checks and $failed failures, the log $checks and $failures"
  }
  return $failures
}

# RESET TEST
# A run that delivered no word after reset has not exercised the converter, so it is refused.
proc reset_unknowns {log} {
  set named 0
  set closing {}
  foreach line [split $log "\n"] {
    if {[regexp {^(FATAL|ERROR)} $line]} {
      fail "the reset test stopped: $line"
    }
    if {[string match "unknown output bit *" $line]} {
      incr named
    } elseif {[string match "logic_reset done*" $line]} {
      lappend closing $line
    }
  }
  if {[llength $closing] != 1} {
    fail "expected one closing line of the reset test, found [llength $closing]"
  }
  set pattern {^logic_reset done samples (\S+) words (\S+) unknown_outputs (\S+)$}
  if {![regexp $pattern [lindex $closing 0] -> samples words unknown]} {
    fail "garbled closing line '[lindex $closing 0]'"
  }
  set samples [count $samples samples]
  set words [count $words words]
  set unknown [count $unknown unknown_outputs]
  if {$samples == 0} {
    fail "the reset test took no sample"
  }
  if {$words == 0} {
    fail "the reset test delivered no word after reset"
  }
  if {$unknown != $named} {
    fail "closing line gives $unknown unknown outputs, the log names $named"
  }
  return $unknown
}

# MAIN
if {[info script] eq $::argv0} {
  if {[llength $argv] != 2} {
    fail "usage: figures.tcl BENCH_LOG RESET_LOG"
  }
  lassign $argv bench reset
  set failures [bench_failures [read_log $bench]]
  set unknown [reset_unknowns [read_log $reset]]
  puts "failures = $failures"
  puts "unknown_outputs = $unknown"
}
