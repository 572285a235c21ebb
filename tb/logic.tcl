set root [file dirname [file dirname [file normalize [info script]]]]
set rtl [lmap name {vt_seq vt_sar vt_dec vt_ctrl vt_top} {file join $root rtl $name.sv}]
set params [file join $root tests cases model_ideal.params]

if {[llength $argv] > 0} {
  set out [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
  set out $::env(SIGNOFF_DIR)
} else {
  set out [file join $root build logic]
}
file mkdir $out

# Runs a command with its output in a log; a non-zero exit stops the bench.
proc run {log args} {
  set status [catch {exec {*}$args > $log 2>@1} message]
  if {$status} {
    puts stderr "logic: [lindex $args 0] failed ($message); see $log"
    exit 1
  }
}

# COMPILE
set bench_vvp [file join $out vt_top_tb.vvp]
set reset_vvp [file join $out vt_top_reset_tb.vvp]
run [file join $out compile_bench.log] iverilog -g2012 -Wall -o $bench_vvp {*}$rtl \
  [file join $root model veetad_model.sv] [file join $root tb vt_top_tb.sv]
run [file join $out compile_reset.log] iverilog -g2012 -Wall -o $reset_vvp {*}$rtl \
  [file join $root tb vt_top_reset_tb.sv]

# SIMULATE
set bench_log [file join $out logic_bench.log]
set reset_log [file join $out logic_reset.log]
run $bench_log vvp -n $bench_vvp +params=$params +temp=27
run $reset_log vvp -n $reset_vvp

# FIGURES
if {[catch {exec tclsh [file join $root tb figures.tcl] $bench_log $reset_log 2>@1} output]} {
  puts stderr $output
  exit 1
}
puts $output
