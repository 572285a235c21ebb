# RUN
# Runs one deck in batch mode, passes ngspice's output through line by line and keeps it in
# log. Returns the output; calls fail with a reason when the run must not give figures.
proc ngspice_run {deck log} {
  set channel [open "|ngspice -b [list $deck] 2>@1" r]
  set text ""
  while {[gets $channel line] >= 0} {
    puts $line
    append text $line "\n"
  }
  flush stdout
  set status [catch {close $channel} message]
  set handle [open $log w]
  puts -nonewline $handle $text
  close $handle
  if {$status} {
    fail "ngspice stopped on [file tail $deck] ($message); see $log"
  }
  set problem [ngspice_problem $text]
  if {$problem ne ""} {
    fail "ngspice reports $problem in [file tail $deck]; see $log"
  }
  return $text
}

# VERDICT
# What voids a run: an error, an initial condition or nodeset on a node that does not exist,
# a device parameter out of its model's range, an operating point found only by the
# transient fallback, or a transient that stopped.
# Returns an empty string for a clean log.
proc ngspice_problem {text} {
  foreach {pattern what} {
    {(?mi)^\s*(error|fatal)\b(?!\s*=)}                      "an error"
    {(?mi)simulation\(s\) aborted|interrupted due to error}    "an aborted analysis"
    {(?mi)timestep too small}                               "a time step too small"
    {(?mi)(ic|nodeset) on non-existent node}                "an initial condition on a node that does not exist"
    {(?mi)specify an existing element for \.(ic|nodeset)}   "an initial condition on an element that does not exist"
    {(?mi)no such node}                                     "a node that does not exist"
    {(?mi)^\s*warning from checkvalid}                      "a parameter out of its model's range"
    {(?mi)^\s*warning: (upper|lower) limit}                 "a parameter at its model's limit"
    {(?mi)transient op started}                             "an operating point found only by the transient fallback"
    {(?mi)no such vector|vector [^\n]* not found}           "a missing vector"
    {(?mi)undefined parameter|unable to open}               "a missing parameter or file"
  } {
    if {[regexp -- $pattern $text found]} {
      return "$what ('[string trim $found]')"
    }
  }
  return ""
}
