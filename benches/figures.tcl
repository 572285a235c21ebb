# A missing or garbled raw line prints no figure and exits 1, so the check fails.
proc fail {message} {
  puts stderr "figures: $message"
  exit 1
}

proc number {text what} {
  if {![string is double -strict $text]} {
    fail "$what is not a number: '$text'"
  }
  return [expr {double($text)}]
}

# RAW LINES
# Every line 'raw KIND FIELD ...' of the log, as a list of field lists for that kind.
proc raw_lines {log kind} {
  set rows {}
  foreach line [split $log "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "raw" && [lindex $words 1] eq $kind} {
      lappend rows [lrange $words 2 end]
    }
  }
  return $rows
}

proc one_value {log kind} {
  set rows [raw_lines $log $kind]
  if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
    fail "expected exactly one 'raw $kind VALUE' line, found [llength $rows]"
  }
  return [number [lindex $rows 0 0] $kind]
}

# TOP
# Codes of the kept conversions against the nominal transfer 15 (T + 50 C) / 165 K.
proc top_figures {log} {
  set kept [one_value $log kept]
  set temperature [one_value $log temperature_c]
  set supply [one_value $log supply_a]
  set rows [raw_lines $log conversion]
  if {[llength $rows] != int($kept) || $kept < 1} {
    fail "expected $kept conversion lines, found [llength $rows]"
  }
  set codes {}
  set numbered {}
  foreach row $rows {
    if {[llength $row] != 2} {
      fail "garbled conversion line '$row'"
    }
    set index [number [lindex $row 0] "conversion"]
    set code [number [lindex $row 1] "code"]
    if {$code < 0 || $code > 15 || $code != int($code)} {
      fail "code out of range: $code"
    }
    if {$index != int($index)} {
      fail "conversion number is not an integer: $index"
    }
    lappend codes $code
    lappend numbered [list [expr {int($index)}] $code]
  }
  set mean [expr {[::tcl::mathop::+ {*}$codes] / double([llength $codes])}]

  # Residue trajectory r(k) = r(k-1) + mean - code(k) from r(0) = 0, in conversion order.
  # A gap or a repeat in the numbering would bend it, so both are refused.
  set numbered [lsort -integer -index 0 $numbered]
  set first [lindex $numbered 0 0]
  set residue 0.0
  set highest 0.0
  set lowest 0.0
  foreach pair $numbered {
    lassign $pair index code
    if {$index != $first} {
      fail "conversion $index out of sequence, expected $first"
    }
    incr first
    set residue [expr {$residue + $mean - $code}]
    set highest [expr {max($highest, $residue)}]
    set lowest [expr {min($lowest, $residue)}]
  }
  set nominal [expr {15.0 * ($temperature + 50.0) / 165.0}]
  set spread [expr {[::tcl::mathfunc::max {*}$codes] - [::tcl::mathfunc::min {*}$codes]}]
  # VDDA's source current is negative in ngspice's convention.
  set idd [expr {-1e6 * $supply}]
  return [list mean_code $mean code_err_lsb [expr {abs($mean - $nominal)}] \
      code_spread $spread idd_ua $idd residue_span_lsb [expr {$highest - $lowest}]]
}

# COMPARATOR
# Worst decision time of the two input signs; a wrong or missing decision gives 999 ns.
proc comparator_figures {log} {
  set rows [raw_lines $log decide]
  set seen {}
  set worst 0.0
  foreach row $rows {
    if {[llength $row] != 3} {
      fail "garbled decide line '$row'"
    }
    lassign $row sign seconds output
    set sign [number $sign "sign"]
    set seconds [number $seconds "decision time"]
    set output [number $output "decision"]
    if {$sign != 1 && $sign != -1} {
      fail "sign must be 1 or -1, not $sign"
    }
    lappend seen $sign
    set right [expr {($sign > 0) == ($output > 0.5)}]
    set time [expr {$right && $seconds > 0 ? 1e9 * $seconds : 999.0}]
    set worst [expr {max($worst, $time)}]
  }
  if {[lsearch -exact $seen 1.0] < 0 || [lsearch -exact $seen -1.0] < 0} {
    fail "need a decision for each sign, found signs '$seen'"
  }
  return [list t_decide_ns $worst]
}

# OFFSET
# Flip point of the comparator between the closest trials that decided 0 and 1, in LSB.
# Every trial that decided 0 must have had less input than every trial that decided 1.
proc offset_figures {log} {
  set lsb [one_value $log lsb_a]
  if {$lsb <= 0} {
    fail "LSB must be positive, not $lsb"
  }
  set zeros {}
  set ones {}
  foreach row [raw_lines $log trial] {
    if {[llength $row] != 2} {
      fail "garbled trial line '$row'"
    }
    set input [number [lindex $row 0] "input difference"]
    set decision [number [lindex $row 1] "decision"]
    if {$decision == 0} {
      lappend zeros $input
    } elseif {$decision == 1} {
      lappend ones $input
    } else {
      fail "unresolved decision '$decision' at $input A"
    }
  }
  if {[llength $zeros] == 0 || [llength $ones] == 0} {
    fail "need trials of both decisions, found [llength $zeros] zeros and [llength $ones] ones"
  }
  set below [::tcl::mathfunc::max {*}$zeros]
  set above [::tcl::mathfunc::min {*}$ones]
  if {$below >= $above} {
    fail "a 0 at $below A lies above a 1 at $above A"
  }
  set width [expr {($above - $below) / $lsb}]
  if {$width > 0.1} {
    fail "flip point bracketed only to $width LSB"
  }
  return [list offset_lsb [expr {($below + $above) / (2.0 * $lsb)}] offset_bracket_lsb $width]
}

# SHAPER
# Residue error as a fraction of the DAC LSB, worst of I_SAR at code 0 and code 15.
proc shaper_figures {log} {
  set rows [raw_lines $log residue]
  set found {}
  set worst 0.0
  foreach row $rows {
    if {[llength $row] != 5} {
      fail "garbled residue line '$row'"
    }
    lassign $row code ires ix isar lsb
    set code [number $code "code"]
    foreach name {ires ix isar lsb} {
      set $name [number [set $name] $name]
    }
    if {$lsb <= 0} {
      fail "LSB must be positive, not $lsb"
    }
    lappend found [expr {int($code)}]
    set worst [expr {max($worst, abs($ires - ($ix - $isar)) / $lsb)}]
  }
  if {[lsearch -exact $found 0] < 0 || [lsearch -exact $found 15] < 0} {
    fail "need residues at codes 0 and 15, found codes '$found'"
  }
  return [list residue_err_lsb $worst]
}

# TRIM
# Reading shift of each R2 word against word 16, at 11 K a code; steps between neighbours.
proc trim_figures {log} {
  set codes [dict create]
  foreach row [raw_lines $log trim] {
    if {[llength $row] != 2} {
      fail "garbled trim line '$row'"
    }
    set word [number [lindex $row 0] "word"]
    if {$word != int($word) || $word < 0 || $word > 31 || [dict exists $codes [expr {int($word)}]]} {
      fail "bad or repeated trim word '$word'"
    }
    dict set codes [expr {int($word)}] [number [lindex $row 1] "code"]
  }
  if {[dict size $codes] != 32} {
    fail "expected 32 trim words, found [dict size $codes]"
  }
  set middle [dict get $codes 16]
  set steps {}
  for {set word 1} {$word < 32} {incr word} {
    lappend steps [expr {11.0 * ([dict get $codes [expr {$word - 1}]] - [dict get $codes $word])}]
  }
  set monotonic [expr {[::tcl::mathfunc::min {*}$steps] > 0}]
  return [list trim_up_k [expr {11.0 * ([dict get $codes 0] - $middle)}] \
      trim_down_k [expr {11.0 * ([dict get $codes 31] - $middle)}] \
      trim_step_min_k [::tcl::mathfunc::min {*}$steps] \
      trim_step_max_k [::tcl::mathfunc::max {*}$steps] \
      trim_monotonic $monotonic]
}

# DAC
# Integral nonlinearity of the 16 codes against the end-point line, in LSB and at 11 K a code.
proc dac_figures {log} {
  set currents [dict create]
  foreach row [raw_lines $log dac] {
    if {[llength $row] != 2} {
      fail "garbled dac line '$row'"
    }
    set code [number [lindex $row 0] "code"]
    if {$code != int($code) || $code < 0 || $code > 15 || [dict exists $currents [expr {int($code)}]]} {
      fail "bad or repeated DAC code '$code'"
    }
    dict set currents [expr {int($code)}] [number [lindex $row 1] "current"]
  }
  if {[dict size $currents] != 16} {
    fail "expected 16 DAC codes, found [dict size $currents]"
  }
  set zero [dict get $currents 0]
  set lsb [expr {([dict get $currents 15] - $zero) / 15.0}]
  if {$lsb <= 0} {
    fail "full scale is not above code 0"
  }

  # Code 15 is read at the start and at the end of the run, so a DAC that is still
  # settling from a code step is refused.
  set repeats [raw_lines $log repeat]
  if {[llength $repeats] != 1 || [llength [lindex $repeats 0]] != 2 || [lindex $repeats 0 0] ne "15"} {
    fail "expected one 'raw repeat 15 CURRENT' line"
  }
  set again [number [lindex $repeats 0 1] "repeated current"]
  if {abs($again - [dict get $currents 15]) > 1e-3 * $lsb} {
    fail "code 15 moved by [expr {($again - [dict get $currents 15]) / $lsb}] LSB between its two readings"
  }

  set worst 0.0
  set worst_code 0
  for {set code 1} {$code < 15} {incr code} {
    set inl [expr {([dict get $currents $code] - $zero) / $lsb - $code}]
    if {abs($inl) > abs($worst)} {
      set worst $inl
      set worst_code $code
    }
  }
  return [list lsb_na [expr {1e9 * $lsb}] inl_worst_lsb $worst inl_code $worst_code \
      inl_max_lsb [expr {abs($worst)}] inl_k [expr {11.0 * abs($worst)}]]
}

# MAIN
if {[info script] eq $::argv0} {
  lassign $argv bench path
  if {$path eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
      fail "no log given and SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
  }
  if {![file readable $path]} {
    fail "cannot read $path"
  }
  set channel [open $path r]
  set log [read $channel]
  close $channel
  if {$bench eq "" || [info procs ${bench}_figures] eq ""} {
    fail "unknown bench '$bench'"
  }
  set figures [${bench}_figures $log]
  foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
  }
}
