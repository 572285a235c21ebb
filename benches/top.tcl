set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
  puts stderr "top: $message"
  exit 1
}

source [file join $root benches ngspice.tcl]

proc environment {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set; the bench runs under signoff"
  }
  return $::env($name)
}

proc figure {text name} {
  if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
    fail "no figure '$name' in the output"
  }
  return $value
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set temperature [environment SIGNOFF_TEMP]
set vdd [environment SIGNOFF_VDD]
set word 16
if {[info exists ::env(SIGNOFF_TRIM)] && $::env(SIGNOFF_TRIM) ne ""} {
  set word $::env(SIGNOFF_TRIM)
  if {![string is double -strict $word] || $word != int($word) || $word < 0 || $word > 31} {
    fail "trim word '$word' is not 0 to 31"
  }
  set word [expr {int($word)}]
}
set ramp 0
if {[info exists ::env(SIGNOFF_RAMP)] && $::env(SIGNOFF_RAMP) ne ""} {
  set ramp $::env(SIGNOFF_RAMP)
  if {![string is double -strict $ramp] || ($ramp != 0 && $ramp != 1)} {
    fail "ramp '$ramp' is not 0 or 1"
  }
  set ramp [expr {int($ramp)}]
}
set stdcells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

# DECK
# benches/top.sp with the run's models and cells in place of its own include of the macro's
# cells, with $ROOT set for the co-simulated logic, and with the trim word and start of the run.
set channel [open [file join $root benches top.sp] r]
set lines [split [read $channel] "\n"]
close $channel
set deck [list [lindex $lines 0] \
    ".include $header" ".include $netlist" ".include $stdcells" \
    ".include [file join $root spice veetad.spice]"]
set worded 0
set ramped 0
foreach line [lrange $lines 1 end] {
  if {[regexp -nocase {^\s*\.include\s} $line]} {
    continue
  }
  if {[regexp {^\.param tw4=} $line]} {
    set line ".param"
    foreach bit {4 3 2 1 0} {
      append line " tw$bit=[expr {($word >> $bit) & 1}]"
    }
    incr worded
  }
  if {[regexp {^\.param ramp=} $line]} {
    set line ".param ramp=$ramp"
    incr ramped
  }
  lappend deck [string map [list {$ROOT} $root] $line]
}
if {$worded != 1} {
  fail "benches/top.sp must hold exactly one '.param tw4=...' line, found $worded"
}
if {$ramped != 1} {
  fail "benches/top.sp must hold exactly one '.param ramp=...' line, found $ramped"
}
set path [file join $folder top.sp]
set handle [open $path w]
puts $handle [join $deck "\n"]
close $handle

# TRANSISTORS
set log [file join $folder top.log]
ngspice_run $path $log
if {[catch {exec tclsh [file join $root benches figures.tcl] top $log} figures]} {
  fail "the figures of the transistor run failed: $figures"
}
puts $figures
set transistors [figure $figures mean_code]
set current [figure $figures idd_ua]

# MODEL
# Characterised at this corner and temperature, at the same trim word with no offset,
# through the same reset and settling conversions as the transistors.
set first 5
set kept 16
flush stdout
if {[catch {exec python3 [file join $root model bench.py] top $temperature $first $kept $word 2>@1} model]} {
  puts $model
  fail "the model run failed"
}
puts $model
set modelled [figure $model model_mean_code]

# AGREEMENT AND ENERGY
# Energy of one 80 us frame from VDDA.
puts [format "model_shift_lsb = %.4f" [expr {$modelled - $transistors}]]
puts [format "model_diff_lsb = %.4f" [expr {abs($modelled - $transistors)}]]
puts [format "energy_nj = %.4f" [expr {$vdd * $current * 1e-6 * 80e-6 * 1e9}]]
