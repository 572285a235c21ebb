set figures [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv out temperatures
if {$out eq "" || $temperatures eq ""} {
  puts stderr "usage: tclsh benches/sweep.tcl OUT_FOLDER T1,T2,..."
  exit 2
}

# RUN FOLDERS
# Each run of the top bench is found by the temperature in the header that signoff gave it;
# its ngspice output is top.log in the same folder.
set runs [dict create]
foreach deck [glob -nocomplain -directory [file join $out spec top] */header.spice] {
  set channel [open $deck r]
  set text [read $channel]
  close $channel
  if {[regexp -line {^\.temp\s+(\S+)} $text -> temperature] && [string is double -strict $temperature]} {
    dict set runs [expr {double($temperature)}] [file dirname $deck]
  }
}

# First line of the log that names an error, for a run that gave no figures.
proc reason {log} {
  if {![file readable $log]} {
    return "no run log"
  }
  set channel [open $log r]
  set text [read $channel]
  close $channel
  foreach line [split $text "\n"] {
    if {[regexp -nocase {error|too small|aborted|time reversal} $line]} {
      return [string trim $line]
    }
  }
  return "no figures in the log"
}

puts [format "%-10s %-10s %-10s %-12s %-7s %s" temperature "mean code" nominal "error (LSB)" spread finished]
set failures 0
foreach temperature [split $temperatures ","] {
  if {![string is double -strict $temperature]} {
    puts stderr "sweep: temperature '$temperature' is not a number"
    exit 2
  }
  set label [format "%.1f C" $temperature]
  set nominal [expr {15.0 * ($temperature + 50.0) / 165.0}]
  if {![dict exists $runs [expr {double($temperature)}]]} {
    puts [format "%-10s %-10s %-10.4f %-12s %-7s %s" $label - $nominal - - "no (no run at this temperature)"]
    incr failures
    continue
  }
  set log [file join [dict get $runs [expr {double($temperature)}]] top.log]
  if {[catch {exec tclsh $figures top $log 2>@1} output]} {
    puts [format "%-10s %-10s %-10.4f %-12s %-7s %s" $label - $nominal - - "no ([reason $log])"]
    incr failures
    continue
  }
  if {![regexp -line {^mean_code = (\S+)$} $output -> mean] || ![regexp -line {^code_spread = (\S+)$} $output -> spread]} {
    puts [format "%-10s %-10s %-10.4f %-12s %-7s %s" $label - $nominal - - "no (figures incomplete)"]
    incr failures
    continue
  }
  puts [format "%-10s %-10.4f %-10.4f %-+12.4f %-7s %s" $label $mean $nominal [expr {$mean - $nominal}] $spread yes]
}

if {$failures > 0} {
  puts "$failures of [llength [split $temperatures ,]] temperatures did not give figures"
  exit 1
}
