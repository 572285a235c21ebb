# A report that lacks a corner, a count or its closing line prints no figure and exits 1.
proc fail {message} {
  puts stderr "flow figures: $message"
  exit 1
}

proc number {text what} {
  if {![string is double -strict $text] || [catch {expr {double($text)}} value]
      || abs($value) > 1e30} {
    fail "$what is not a finite number: '$text'"
  }
  return $value
}

proc count {text what} {
  if {![string is integer -strict $text] || $text < 0} {
    fail "$what is not a count: '$text'"
  }
  return [expr {int($text)}]
}

# STA LINES
# The worst slack of the two corners, the smaller of the early and late derates, and the sum
# of every violation count.
proc flow_figures {log} {
  set slack [dict create]
  set derate {}
  set violations {}
  set done 0
  foreach line [split $log "\n"] {
    if {![string match "sta *" $line]} {
      continue
    }
    if {[regexp {^sta corner (\S+) setup_ns (\S+) hold_ns (\S+)$} $line -> corner setup hold]} {
      if {[dict exists $slack $corner]} {
        fail "corner $corner is reported twice"
      }
      dict set slack $corner [list [number $setup "setup slack"] [number $hold "hold slack"]]
    } elseif {[regexp {^sta derate late_pct (\S+) early_pct (\S+)$} $line -> late early]} {
      lappend derate [list [number $late "late derate"] [number $early "early derate"]]
    } elseif {[regexp {^sta violations((?: \S+ \S+)+)$} $line -> pairs]} {
      set counts {}
      foreach {kind value} $pairs {
        lappend counts [count $value "$kind violations"]
      }
      lappend violations $counts
    } elseif {$line eq "sta done"} {
      incr done
    } else {
      fail "garbled line '$line'"
    }
  }

  foreach corner {slow fast} {
    if {![dict exists $slack $corner]} {
      fail "no slack at the $corner corner"
    }
  }
  if {[dict size $slack] != 2} {
    fail "expected the slow and fast corners, found [dict keys $slack]"
  }
  if {[llength $derate] != 1} {
    fail "expected one derate line, found [llength $derate]"
  }
  if {[llength $violations] != 1} {
    fail "expected one violations line, found [llength $violations]"
  }
  if {$done != 1} {
    fail "the timing run did not finish"
  }

  set setup [tcl::mathfunc::min {*}[lmap {corner pair} $slack {lindex $pair 0}]]
  set hold [tcl::mathfunc::min {*}[lmap {corner pair} $slack {lindex $pair 1}]]
  return [list \
    violations [tcl::mathop::+ {*}[lindex $violations 0]] \
    setup_slack_ns $setup \
    hold_slack_ns $hold \
    derate_pct [tcl::mathfunc::min {*}[lindex $derate 0]]]
}

# MAIN
if {[info script] eq $::argv0} {
  if {[llength $argv] != 1} {
    fail "usage: figures.tcl STA_LOG"
  }
  set path [lindex $argv 0]
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set log [read $channel]
  close $channel
  foreach {name value} [flow_figures $log] {
    if {$name eq "violations"} {
      puts "$name = $value"
    } else {
      puts [format "%s = %.4f" $name $value]
    }
  }
}
