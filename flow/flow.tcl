set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] > 0} {
  set out [file normalize [lindex $argv 0]]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
  set out [file normalize $::env(SIGNOFF_DIR)]
} else {
  set out [file join $root build flow]
}
if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
  puts stderr "flow: FLOW_HOME does not name the OpenROAD flow scripts"
  exit 1
}
if {[info exists ::env(NUM_CORES)]} {
  set cores $::env(NUM_CORES)
} else {
  set cores [exec nproc]
}

# Runs a command with its output in a log; a non-zero exit stops the bench.
proc run {log args} {
  set status [catch {exec {*}$args > $log 2>@1} message]
  if {$status} {
    puts stderr "flow: [lindex $args 0] failed ($message); see $log"
    exit 1
  }
}

# STOCK FLOW
# Every run starts from an empty work folder, so no step is taken from an earlier run.
# Yosys's abc hangs under a long TMPDIR, hence /tmp.
set work [file join $out orfs]
file delete -force $work
file mkdir $work
set start [clock seconds]
run [file join $out flow.log] env TMPDIR=/tmp make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores
puts "flow: stock flow took [expr {[clock seconds] - $start}] s on $cores cores"

# SIGN-OFF TIMING AND CHECKS
set results [file join $work results ihp-sg13g2 vt_top base]
set sta_log [file join $out sta.log]
run $sta_log env FLOW_RESULTS=$results \
  FLOW_PLATFORM_DIR=[file join $::env(FLOW_HOME) platforms ihp-sg13g2] FLOW_OUT=$out \
  openroad -no_init -exit [file join $root flow sta.tcl]

# FIGURES
if {[catch {exec tclsh [file join $root flow figures.tcl] $sta_log 2>@1} output]} {
  puts stderr $output
  exit 1
}
puts $output
