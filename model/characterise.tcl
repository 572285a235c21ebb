set root [file dirname [file dirname [file normalize [info script]]]]

# RANGE
set sweep_start -40
set sweep_stop 105
set sweep_step 5

proc fail {message} {
  puts stderr "characterise: $message"
  exit 1
}

proc number {text what} {
  if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
    fail "$what is not a number: '$text'"
  }
  return [expr {double($text)}]
}

proc environment {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set; run from signoff or set it by hand"
  }
  return $::env($name)
}

# NGSPICE
source [file join $root benches ngspice.tcl]

proc ngspice {deck log} {
  return [ngspice_run $deck $log]
}

# Columns of a file written by wrdata with wr_singlescale and wr_vecnames, as a dict of
# lists by vector name. A short, garbled or empty table fails; rows "" takes any length.
proc read_table {path rows} {
  if {![file readable $path]} {
    fail "no table $path"
  }
  set handle [open $path r]
  set lines [split [string trim [read $handle]] "\n"]
  close $handle
  set names [regexp -all -inline {\S+} [lindex $lines 0]]
  set found [expr {[llength $lines] - 1}]
  if {[llength $names] < 2 || ($rows eq "" ? $found < 2 : $found != $rows)} {
    fail "$path holds [expr {[llength $lines] - 1}] rows of [llength $names] columns, expected $rows rows"
  }
  set table [dict create]
  foreach name $names {
    dict set table $name {}
  }
  foreach line [lrange $lines 1 end] {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $names]} {
      fail "garbled row in $path: '$line'"
    }
    foreach name $names value $values {
      dict lappend table $name [number $value "$name in $path"]
    }
  }
  return $table
}

# The rows of a table in the order of its first column.
proc ascending {table} {
  set names [dict keys $table]
  set scale [dict get $table [lindex $names 0]]
  set order [lsort -real -indices $scale]
  set sorted [dict create]
  foreach name $names {
    set values [dict get $table $name]
    dict set sorted $name [lmap index $order {lindex $values $index}]
  }
  return $sorted
}

proc column {table name path} {
  if {![dict exists $table $name]} {
    fail "$path has no column $name"
  }
  return [dict get $table $name]
}

# NETLIST
# The core's inner nodes as the deck must name them. An extracted cell has its inner
# node x1/n as x1_n, while the schematic keeps x1.n.
proc core_nodes {netlist instance names} {
  set handle [open $netlist r]
  set text [read $handle]
  close $handle
  if {![regexp -nocase -lineanchor {^\.subckt\s+vt_core\s} $text]} {
    fail "$netlist holds no vt_core"
  }
  set extracted [regexp -nocase {extracted by Magic} $text]
  if {$extracted} {
    regexp -nocase -lineanchor {^\.subckt\s+vt_core\s.*?^\.ends} $text body
    set separator _
  } else {
    if {![regexp -nocase -lineanchor {^\.subckt\s+vt_shaper\s.*?^\.ends} $text body]} {
      fail "$netlist holds vt_core as a schematic but no vt_shaper"
    }
    set separator .
  }
  set nodes {}
  foreach name $names {
    lassign [split $name .] cell net
    set node [expr {$extracted ? "${cell}_$net" : $net}]
    if {![regexp -nocase "\[ \t\]${node}(\[ \t\]|\$)" $body]} {
      fail "node $name of vt_core is not in $netlist"
    }
    lappend nodes [string tolower "$instance.$cell$separator$net"]
  }
  return [list $extracted $nodes]
}

# TEMPERATURE GRID
proc grid {start stop step} {
  set points {}
  for {set index 0} {$start + $index * $step <= $stop + 1e-9} {incr index} {
    lappend points [expr {$start + $index * $step}]
  }
  return $points
}

proc word_bits {word} {
  lmap bit {4 3 2 1 0} {expr {($word >> $bit) & 1}}
}

# SOURCES OF THE LOGIC SIDE
# Logic levels come through kit buffers on the logic supply and vt_lsup level shifters,
# as on the macro. Trim bits and DAC bits are instantiated first and in this order in
# every deck, so the mismatch draws of vt_bgcore and vt_dac are the same in each deck.
proc logic_inputs {word code vlogic} {
  set lines {}
  foreach bit {4 3 2 1 0} level [word_bits $word] {
    lappend lines "Vt$bit t${bit}s 0 [expr {$level * $vlogic}]"
    lappend lines "Xbt$bit t${bit}l t${bit}s vlog 0 sg13g2_buf_2"
    lappend lines "Xlt$bit vlog vdda 0 t${bit}l t$bit t${bit}n vt_lsup"
  }
  foreach bit {3 2 1 0} {
    set level [expr {($code >> $bit) & 1}]
    lappend lines "Vd$bit d${bit}s 0 [expr {$level * $vlogic}]"
    lappend lines "Xbd$bit d${bit}l d${bit}s vlog 0 sg13g2_buf_2"
    lappend lines "Xld$bit vlog vdda 0 d${bit}l b$bit b${bit}n vt_lsup"
  }
  join $lines "\n"
}

proc supplies {} {
  return "Vdda vdda_src 0 {vdd}
XRdda vdda_src vdda 0 rppd w=10u l=0.5u
Vlog vlog_src 0 {vlogic}
XRlog vlog_src vlog 0 rppd w=10u l=0.5u"
}

# vt_bgcore and vt_dac as veetad wires them, with an ammeter on each output.
proc blocks {} {
  return "Xbg vdda 0 t0 t1 t2 t3 t4 iptat iref irefd ibias vt_bgcore
Vmd dref irefd 0
Xdac vdda 0 dref b3 b3n b2 b2n b1 b1n b0 b0n dout vt_dac"
}

# BLOCK CURRENTS
# vt_bgcore with vt_dac, loaded as vt_core loads them while it samples: iptat and the
# I_SAR node into common-gate PMOS buffers in their own wells, biased from a copy of the
# ibias diode, into NMOS diodes. The DAC output joins iref behind its own ammeter.
proc block_deck {path header netlist stdcells vlogic coarse} {
  global sweep_start sweep_stop sweep_step
  set probes "i(vmp) i(vmr) i(vmo) i(vmd) v(xbg.r3) v(xbg.rt4) v(xbg.rt3) v(xbg.rt2) v(xbg.rt1) v(xbg.rt0)"
  set sweep "dc temp $sweep_stop $sweep_start -$sweep_step"
  set few "dc temp $sweep_stop $sweep_start -$coarse"
  set handle [open $path w]
  puts $handle "Veetad model characterisation: vt_bgcore and vt_dac against temperature
.include \"$header\"
.include \"$netlist\"
.include \"$stdcells\"

* 1e14 ohm from every node to ground gives the operating point a path at every corner;
* without it ff at 105 C fell back to a transient operating point. Sweeps run from hot to
* cold, which took half the iterations of the other way.
.option klu rshunt=1e14

* SUPPLIES
[supplies]

* TRIM WORD 16, DAC CODE 8
[logic_inputs 16 8 $vlogic]

* BLOCKS
[blocks]

* LOADS
Vmp iptat xp 0
Vmr iref xr 0
Vmo dout xr 0
XPB1 ibias ibias vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB2 ibias ibias vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB3 ibias ibias vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XPB4 ibias ibias vdda vdda sg13_hv_pmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMBS cg ibias vdda vdda sg13_hv_pmos w=2u l=10u as=1p ad=1p ps=5u pd=5u
XMBD cg cg 0 0 sg13_hv_nmos w=1u l=8u as=0.5p ad=0.5p ps=3u pd=3u
XMCX yp cg xp xp sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDX yp yp 0 0 sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMCS yr cg xr xr sg13_hv_pmos w=2u l=1u as=1p ad=1p ps=5u pd=5u
XMDS yr yr 0 0 sg13_hv_nmos w=3u l=5u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Cwix xp 0 20f
Cwisar xr 0 20f
Cwirefd irefd 0 10f
Cwibias ibias 0 10f

.control
set wr_singlescale
set wr_vecnames

* WORDS 16, 0 AND 31 AT CODE 8
$sweep
wrdata word16.txt $probes
alter vt4 dc=0
$sweep
wrdata word0.txt $probes
alter vt4 dc=$vlogic
alter vt3 dc=$vlogic
alter vt2 dc=$vlogic
alter vt1 dc=$vlogic
alter vt0 dc=$vlogic
$sweep
wrdata word31.txt $probes

* CODES 4, 2, 1 AND 0 AT WORD 16
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
alter vd3 dc=0
alter vd2 dc=$vlogic
$few
wrdata code4.txt $probes
alter vd2 dc=0
alter vd1 dc=$vlogic
$few
wrdata code2.txt $probes
alter vd1 dc=0
alter vd0 dc=$vlogic
$few
wrdata code1.txt $probes
alter vd0 dc=0
$few
wrdata code0.txt $probes
.endc
.end"
  close $handle
}

# TRIM WORDS
# I_REF and irefd are a fixed part plus a copy of the CTAT current V(r3) / R2, so each is
# affine in V(r3) / R2. R2 is read from the segment voltages against R2F, which no trim
# bit shorts: word 0 gives each segment alone and word 31 each segment beside its switch.
# Word 16, simulated too, checks the interpolation.
proc segments {table path} {
  set top [column $table v(xbg.r3) $path]
  set taps [lmap name {rt4 rt3 rt2 rt1 rt0} {column $table v(xbg.$name) $path}]
  set result {}
  foreach index [lsearch -all $top *] {
    set nodes [list [lindex $top $index] {*}[lmap tap $taps {lindex $tap $index}] 0.0]
    set fixed [expr {[lindex $nodes 0] - [lindex $nodes 1]}]
    if {$fixed <= 0} {
      fail "no voltage across R2F in $path"
    }
    set ratios {}
    foreach upper [lrange $nodes 1 end-1] lower [lrange $nodes 2 end] {
      lappend ratios [expr {($upper - $lower) / $fixed}]
    }
    lappend result [list [lindex $nodes 0] $ratios]
  }
  return $result
}

# R2 / R2F of a word from the segment ratios of words 0 and 31 (bits 4 to 0).
proc r2_ratio {word open closed} {
  set ratio 1.0
  foreach level [word_bits $word] alone $open beside $closed {
    set ratio [expr {$ratio + ($level ? $beside : $alone)}]
  }
  return $ratio
}

# Returns {iref {word {values...}} irefd {...}} over the temperature grid, and the worst
# error of the interpolation at word 16 in LSB (an irefd error counts at code 15).
proc interpolate_words {tables} {
  foreach word {0 16 31} {
    set table [dict get $tables $word]
    set path "word$word.txt"
    set current($word,iref) [column $table i(vmr) $path]
    set current($word,irefd) [column $table i(vmd) $path]
    set current($word,segments) [segments $table $path]
  }
  set worst 0.0
  foreach index [lsearch -all $current(0,iref) *] {
    lassign [lindex $current(0,segments) $index] top0 open
    lassign [lindex $current(31,segments) $index] top31 closed
    set drive [expr {($top0 + $top31) / 2.0}]
    set x0 [expr {$drive / [r2_ratio 0 $open $closed]}]
    set x31 [expr {$drive / [r2_ratio 31 $open $closed]}]
    if {$x31 <= $x0} {
      fail "word 31 does not lower R2 below word 0"
    }
    set unit [expr {[lindex $current(16,irefd) $index] / 2.0}]
    foreach kind {iref irefd} scale {1.0 7.5} {
      set low [lindex $current(0,$kind) $index]
      set high [lindex $current(31,$kind) $index]
      set slope [expr {($high - $low) / ($x31 - $x0)}]
      for {set word 0} {$word < 32} {incr word} {
        set value [expr {$low + $slope * ($drive / [r2_ratio $word $open $closed] - $x0)}]
        if {$word == 16} {
          set simulated [lindex $current(16,$kind) $index]
          set worst [expr {max($worst, $scale * abs($value - $simulated) / $unit)}]
          set value $simulated
        } elseif {$word == 0 || $word == 31} {
          set value [lindex $current($word,$kind) $index]
        }
        lappend result($kind,$word) $value
      }
    }
  }
  set currents [dict create]
  foreach kind {iref irefd} {
    for {set word 0} {$word < 32} {incr word} {
      dict set currents $kind $word $result($kind,$word)
    }
  }
  return [list $currents $worst]
}

proc check_range {values low high what} {
  foreach value $values {
    if {!($value >= $low && $value <= $high)} {
      fail "$what $value is outside its plausible range $low to $high"
    }
  }
}

# Runs the block deck; returns a dict of the temperature grids and tables for the model.
proc block_parameters {dir header netlist stdcells vlogic} {
  global sweep_start sweep_stop sweep_step
  set coarse 29
  set temps [grid $sweep_start $sweep_stop $sweep_step]
  set few [grid $sweep_start $sweep_stop $coarse]
  set deck [file join $dir blocks.sp]
  block_deck $deck $header $netlist $stdcells $vlogic $coarse
  ngspice $deck [file join $dir blocks.log]

  foreach word {16 0 31} {
    set path [file join $dir word$word.txt]
    dict set tables $word [ascending [read_table $path [llength $temps]]]
    set scale [column [dict get $tables $word] temp-sweep $path]
    foreach temp $temps value $scale {
      if {abs($temp - $value) > 1e-6} {
        fail "$path is not on the temperature grid"
      }
    }
  }
  set word16 [dict get $tables 16]
  set iptat [column $word16 i(vmp) word16.txt]
  set irefd [column $word16 i(vmd) word16.txt]
  check_range $iptat 0.5e-6 5e-6 "I_PTAT"
  check_range $irefd 50e-9 500e-9 "irefd"
  foreach word {0 31} {
    check_range [column [dict get $tables $word] i(vmd) word$word.txt] 50e-9 500e-9 "irefd"
    check_range [column [dict get $tables $word] i(vmr) word$word.txt] 0.5e-6 5e-6 "I_REF"
  }
  lassign [interpolate_words $tables] currents worst
  if {$worst > 0.02} {
    fail "the trim words interpolate to word 16 within [format %.4f $worst] LSB, not 0.02 LSB"
  }

  # DAC WEIGHTS
  # Code 0 leaves the off switches' leakage at the output, dac_zero. Each bit's current
  # above it is a multiple of irefd / 2, bit 3 on the whole grid and the others on the
  # coarse one.
  set path [file join $dir code0.txt]
  set table [ascending [read_table $path [llength $few]]]
  set zero [column $table i(vmo) $path]
  check_range $zero -20e-9 20e-9 "DAC output at code 0"
  set weights [dict create]
  dict set weights 3 [lmap temp $temps out [column $word16 i(vmo) word16.txt] unit $irefd {
    expr {2.0 * ($out - [interpolate $few $zero $temp]) / $unit}
  }]
  foreach bit {2 1 0} {
    set path [file join $dir code[expr {1 << $bit}].txt]
    set table [ascending [read_table $path [llength $few]]]
    dict set weights $bit [lmap out [column $table i(vmo) $path] unit [column $table i(vmd) $path] base $zero {
      expr {2.0 * ($out - $base) / $unit}
    }]
  }
  dict for {bit values} $weights {
    set nominal [expr {1 << $bit}]
    check_range $values [expr {0.9 * $nominal}] [expr {1.1 * $nominal}] "weight of DAC bit $bit"
  }

  # Reading of word 16 in codes, which the converter must hold inside 0 to 15.
  set codes [lmap ptat $iptat ref [dict get $currents iref 16] unit $irefd {expr {($ptat - $ref) / ($unit / 2.0)}}]
  check_range $codes -2 17 "mean code of word 16"

  return [dict create temps $temps few $few iptat $iptat currents $currents weights $weights \
    zero $zero interpolation_lsb $worst codes $codes]
}

# PHASES
# Per tick, as vt_seq registers them: pha phb phs ph1 php phf ph2 and the DAC code. RES has
# 17 ticks, cycles 1 to 3 have 16 and cycle 4 has 15. A reset conversion has no phs.
set tick 15.625e-9
set edge 0.3e-9

proc res_levels {index quiet} {
  list 1 0 [expr {!$quiet && $index >= 1 && $index <= 6}] [expr {$index >= 1 && $index <= 5}] \
    [expr {$index >= 7 && $index <= 9}] [expr {$index >= 10 && $index <= 14}] [expr {$index == 16}]
}

# Cycles that do not decide keep the comparator equalised, with phb low. decide counts
# the cycles that do, from cycle 4 back.
proc cycle_levels {cycle index decide} {
  if {$cycle <= 4 - $decide} {
    return [list 1 0 0 0 0 0 [expr {$cycle < 4 || $index != 14}]]
  }
  if {$cycle < 4} {
    return [list [expr {$index <= 7}] [expr {$index == 12 || $index == 13}] 0 0 0 0 1]
  }
  return [list [expr {$index <= 6}] [expr {$index == 11 || $index == 12}] 0 0 0 0 [expr {$index != 14}]]
}

# The SAR's trial code in cycle 1 to 4 of a conversion that ends at code.
proc trial {cycle code} {
  set kept [expr {$code & (0xF << (5 - $cycle)) & 0xF}]
  return [expr {$kept | (1 << (4 - $cycle))}]
}

# Rows of {levels... code} from tick 0 of a RES cycle: conversions is a list of
# {quiet code decide}, each a RES cycle followed by the next conversion's cycles 1 to 4.
# A conversion that decides in none of its cycles holds its final code through them;
# otherwise the DAC takes the trial codes in every cycle.
proc tick_rows {conversions first} {
  set rows {}
  set count [llength $conversions]
  for {set index 0} {$index < $count} {incr index} {
    lassign [lindex $conversions $index] quiet code
    for {set step 0} {$step < 17} {incr step} {
      lappend rows [concat [res_levels $step $quiet] $code]
    }
    if {$index == $count - 1} {
      break
    }
    lassign [lindex $conversions $index+1] - next decide
    foreach cycle {1 2 3 4} length {16 16 16 15} {
      for {set step 0} {$step < $length} {incr step} {
        lappend rows [concat [cycle_levels $cycle $step $decide] [expr {$decide > 0 ? [trial $cycle $next] : $next}]]
      }
    }
  }
  return [lrange $rows $first end]
}

# PWL points of a phase or a code bit, picked from each row by value.
proc waveform {rows level value} {
  global tick edge
  set previous [apply $value [lindex $rows 0]]
  set points [list 0 [expr {$previous * $level}]]
  set index 0
  foreach row $rows {
    set present [apply $value $row]
    if {$present != $previous} {
      lappend points [format %.9g [expr {$index * $tick}]] [expr {$previous * $level}] \
        [format %.9g [expr {$index * $tick + $edge}]] [expr {$present * $level}]
      set previous $present
    }
    incr index
  }
  return $points
}

proc phase_column {column} {
  list {row} "lindex \$row $column"
}

proc code_bit {bit} {
  list {row} "expr {(\[lindex \$row 7\] >> $bit) & 1}"
}

# Linear interpolation in a table sorted by xs, held inside its ends only.
proc interpolate {xs ys x} {
  set count [llength $xs]
  if {$count == 1 || $x <= [lindex $xs 0]} {
    if {$count > 1 && $x < [lindex $xs 0] - 1e-9} {
      fail "$x lies below the table from [lindex $xs 0]"
    }
    return [lindex $ys 0]
  }
  for {set index 1} {$index < $count} {incr index} {
    set upper [lindex $xs $index]
    if {$x <= $upper} {
      set lower [lindex $xs $index-1]
      set low [lindex $ys $index-1]
      return [expr {$low + ([lindex $ys $index] - $low) * ($x - $lower) / ($upper - $lower)}]
    }
  }
  if {$x > [lindex $xs end] + 1e-9} {
    fail "$x lies above the table to [lindex $xs end]"
  }
  return [lindex $ys end]
}

# Mean of a waveform over a window, trapezoidal between the simulator's points.
proc window_mean {times values start stop} {
  set area 0.0
  set previous_time $start
  set previous_value [interpolate $times $values $start]
  foreach time $times value $values {
    if {$time <= $start} {
      continue
    }
    if {$time >= $stop} {
      break
    }
    set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
    set previous_time $time
    set previous_value $value
  }
  set last [interpolate $times $values $stop]
  set area [expr {$area + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
  return [expr {$area / ($stop - $start)}]
}

proc pwl_lines {name node points} {
  set lines "$name $node 0 pwl("
  set count 0
  foreach {time value} $points {
    if {$count > 0 && $count % 8 == 0} {
      append lines "\n+"
    }
    append lines " $time $value"
    incr count
  }
  return "$lines )"
}

# CONVERSION PLAN
# Codes forced on the DAC for one temperature, mean being the expected mean code: a reset
# conversion, then A at the code that the SAR would find with no offset, and B one code
# lower. The comparator's switching while the holder tracks moves the held residue by a
# few hundredths of an LSB, and the DAC's last trial step leaves part of its settling
# in the sampled I_SAR, so B, whose cycles track A's residue, decides in cycles 3 and 4
# (deciding in all four moved no figure by 0.001 LSB at tt). A holds its code through
# its cycles, which saves a third of the run's time steps; the reset residue that it
# holds is then read with the comparator quiet. Forced codes give every conversion the
# same fraction of an LSB at its input, so the decisions bound the comparator offset to
# one LSB. With gain set A decides too, and a conversion C follows with B put where its
# input lies up to 1.5 LSB from A's inside the holder's range, so two residues give the
# holder's gain.
proc plan {mean gain} {
  set code_a [expr {max(0, min(15, int(floor($mean))))}]
  set input_a [expr {$mean - $code_a}]
  set conversions [list [list 1 [expr {max(0, min(15, round($mean)))}] 0] [list 0 $code_a [expr {$gain ? 2 : 0}]]]
  if {!$gain} {
    lappend conversions [list 0 [expr {max(0, min(15, int(floor($mean + $input_a)) - 1))}] 2]
    return $conversions
  }
  set best {}
  set score -100
  for {set code_b 0} {$code_b <= 15} {incr code_b} {
    set input_b [expr {$mean + $input_a - $code_b}]
    set level_c [expr {$mean + $input_b}]
    if {$input_b < -1.2 || $input_b > 2.2} {
      continue
    }
    set value [expr {min(abs($input_b - $input_a), 1.5) - ($level_c < 1.1 || $level_c > 14.9 ? 1.0 : 0.0)}]
    if {$value > $score} {
      set score $value
      set best [list $code_b $level_c]
    }
  }
  lassign $best code_b level_c
  lappend conversions [list 0 $code_b 2] [list 0 [expr {max(0, min(15, int(floor($level_c)) - 1))}] 2]
  return $conversions
}

# vt_bgcore and vt_dac wired as in veetad, with ammeters on iptat, iref, irefd and the DAC output.
proc front_end {} {
  return "Xbg vdda 0 t0 t1 t2 t3 t4 iptat iref irefd ibias vt_bgcore
Vmu dref irefd 0
Xdac vdda 0 dref b3 b3n b2 b2n b1 b1n b0 b0n dout vt_dac
Vmp iptat ix 0
Vmr iref isar 0
Vmd dout isar 0"
}

# CORE DECK
# The front end as veetad wires it, the extracted core included, with ammeters on
# iptat, iref, the DAC output and ires. The phases come from vt_seq's tick table through
# kit buffers and vt_lsup, and the DAC takes each deciding conversion's trial codes. The
# run starts at tick 1 of a reset conversion, with the samplers and copiers
# diode-connected, so its operating point is their settled state; only the holder's gate
# and the latches, which hold charge there, are given initial values.
set core_saved {i(vmp) i(vmr) i(vmd) i(vmres) v(cmp) v(ix) v(isar)}

proc core_deck {path header netlist stdcells vlogic temps plans nodes} {
  global tick core_saved
  set rows [tick_rows [lindex $plans 0] 1]
  set stop [format %.6g [expr {(80 * ([llength [lindex $plans 0]] - 1) + 5.3) * $tick}]]
  set phases {}
  foreach name {pha phb phs ph1 php phf ph2} column {0 1 2 3 4 5 6} {
    set points [waveform $rows $vlogic [phase_column $column]]
    lappend phases [pwl_lines V$name ${name}s $points]
    lappend phases "Xb$name ${name}l ${name}s vlog 0 sg13g2_buf_2"
    lappend phases "Xl$name vlog vdda 0 ${name}l ${name}_h ${name}_l vt_lsup"
  }
  lassign $nodes gh qh qhb qf qfn
  set control {}
  foreach temp $temps plan $plans index [lsearch -all $temps *] {
    lappend control "* [format %g $temp] C" "option temp=$temp"
    set rows [tick_rows $plan 1]
    foreach bit {3 2 1 0} {
      lappend control "alter @vd$bit\[pwl\] = \[ [waveform $rows $vlogic [code_bit $bit]] \]"
    }
    lappend control "tran 1n $stop 0 5n" "wrdata core$index.txt $core_saved" "destroy all"
  }

  set handle [open $path w]
  puts $handle "Veetad model characterisation: the core in the conversion loop
.include \"$header\"
.include \"$netlist\"
.include \"$stdcells\"

* The hold nodes float at the operating point; 1e14 ohm to ground gives them a path.
* reltol 1e-3 halves the run against the header's 1e-4 and moves the residue offset by
* 0.01 LSB (0.1 K) at tt and 0.003 LSB at slow. trtol 20 would take a quarter off but
* moves it by up to 0.04 LSB at slow; chgtol 1e-13 moved it as much and stopped the
* fast corner at 105 C with a time step too small in Q1 of vt_bgcore.
.option klu rshunt=1e14 reltol=1e-3

* SUPPLIES
[supplies]

* TRIM WORD 16 AND THE DAC BITS
[string map {"Vd3 d3s 0 0" "Vd3 d3s 0 pwl(0 0)" "Vd2 d2s 0 0" "Vd2 d2s 0 pwl(0 0)" "Vd1 d1s 0 0" "Vd1 d1s 0 pwl(0 0)" "Vd0 d0s 0 0" "Vd0 d0s 0 pwl(0 0)"} [logic_inputs 16 0 $vlogic]]

* BLOCKS
[front_end]

* PHASES
[join $phases "\n"]

* CORE AND DECISION
Xcore vdda 0 ibias ix isar ires pha_h pha_l phb_h phb_l phs_h phs_l ph1_h php_h phf_h phf_l ph2_h ph2_l q qn vt_core
Vmres ires ix 0
Xldn vdda vlog 0 q cmp vt_lsdn
Xbc cmpl cmp vlog 0 sg13g2_buf_2
Cwix ix 0 20f
Cwisar isar 0 20f
Cwirefd irefd 0 10f
Cwibias ibias 0 10f

* INITIAL STATE
* RES holds h on the hold cascode, latch F is clear and the decision is low.
.ic v($gh)=[expr {$::env(SIGNOFF_VDD) - 0.75}] v($qh)=0 v($qhb)=$::env(SIGNOFF_VDD) v($qf)=0 v($qfn)=$::env(SIGNOFF_VDD)
+ v(q)=0 v(qn)=$::env(SIGNOFF_VDD)

.control
set wr_singlescale
set wr_vecnames
save $core_saved
[join $control "\n"]
.endc
.end"
  close $handle
}

# Block currents of word 16 at one temperature: I_PTAT, I_REF, dac_zero, irefd / 2 and
# the four bit weights.
proc block_point {blocks temp} {
  set temps [dict get $blocks temps]
  set few [dict get $blocks few]
  set point [dict create \
    iptat [interpolate $temps [dict get $blocks iptat] $temp] \
    iref [interpolate $temps [dict get $blocks currents iref 16] $temp] \
    zero [interpolate $few [dict get $blocks zero] $temp] \
    unit [expr {[interpolate $temps [dict get $blocks currents irefd 16] $temp] / 2.0}]]
  dict set point weights [list \
    [interpolate $few [dict get $blocks weights 0] $temp] \
    [interpolate $few [dict get $blocks weights 1] $temp] \
    [interpolate $few [dict get $blocks weights 2] $temp] \
    [interpolate $temps [dict get $blocks weights 3] $temp]]
  return $point
}

proc block_sar {point code} {
  set sum [expr {[dict get $point iref] + [dict get $point zero]}]
  foreach bit {0 1 2 3} weight [dict get $point weights] {
    if {($code >> $bit) & 1} {
      set sum [expr {$sum + $weight * [dict get $point unit]}]
    }
  }
  return $sum
}

# Reads one temperature's core run. Each RES cycle gives the sampled currents, and each
# decision is read when vt_sar takes it, high when I_X wins. Returns the comparator
# offset, the residue offset and gain, the residue that the reset conversion leaves, the
# sampling levels and what the samplers take beyond the block deck's currents. Only
# conversions that decide give the last: their DAC takes its final code at the start of
# RES, as in the loop, and has not settled fully when ph1 falls.
proc core_point {path plan point vlogic} {
  global tick
  set table [read_table $path ""]
  set time [column $table time $path]
  foreach name {vmp vmr vmd vmres} {
    set wave($name) [column $table i($name) $path]
  }
  foreach name {cmp ix isar} {
    set wave($name) [column $table v($name) $path]
  }
  set last [expr {[llength $plan] - 1}]
  if {[lindex $time end] < (80 * $last + 5.2) * $tick} {
    fail "$path ends at [lindex $time end] s, before the last sampling window"
  }
  set unit [dict get $point unit]

  # SAMPLED CURRENTS
  for {set conversion 1} {$conversion <= $last} {incr conversion} {
    set start [expr {80 * $conversion - 1}]
    set from [expr {($start + 4.8) * $tick}]
    set to [expr {($start + 5.95) * $tick}]
    foreach name {vmp vmr vmd vmres ix isar} {
      set mean($conversion,$name) [window_mean $time $wave($name) $from $to]
    }
    set x($conversion) [expr {$mean($conversion,vmp) + $mean($conversion,vmres)}]
    set s($conversion) [expr {$mean($conversion,vmr) + $mean($conversion,vmd)}]
    lassign [lindex $plan $conversion] - code decide
    if {$decide > 0} {
      set predicted [expr {[dict get $point iptat] + $mean($conversion,vmres) - [block_sar $point $code]}]
      lappend shifts [expr {$x($conversion) - $s($conversion) - $predicted}]
    }
  }

  # RESIDUE TRANSFER
  # One pair gives the offset at A's input with no gain. Two inputs closer than 0.5 LSB,
  # which only a mean code near either end gives, are read the same way.
  set notes {}
  set input1 [expr {$x(1) - $s(1)}]
  set slope 1.0
  if {$last >= 3} {
    set input2 [expr {$x(2) - $s(2)}]
    if {abs($input1 - $input2) >= 0.5 * $unit} {
      set slope [expr {($mean(3,vmres) - $mean(2,vmres)) / ($input2 - $input1)}]
    } else {
      lappend notes [format "residue inputs %.3f LSB apart give no gain" [expr {abs($input1 - $input2) / $unit}]]
    }
  }
  set gain [expr {$slope - 1.0}]
  set offset [expr {$mean(2,vmres) - $slope * $input1}]
  if {abs($gain) > 0.3 || abs($offset) > 1.5 * $unit} {
    fail "$path: residue gain [format %.4f $gain] and offset [format %.3f [expr {$offset / $unit}]] LSB are not plausible"
  }

  # DECISIONS
  # Each decision is referred to the model's own inputs, the block currents and the
  # residue that the holder holds, so the tracking copy's error and the difference of
  # the in-situ currents fall into the offset as the model sees it.
  set below {}
  set above {}
  for {set conversion 1} {$conversion <= $last} {incr conversion} {
    lassign [lindex $plan $conversion] - code decide
    for {set cycle [expr {5 - $decide}]} {$cycle <= 4} {incr cycle} {
      set start [expr {80 * ($conversion - 1) - 1 + 17 + 16 * ($cycle - 1)}]
      set input [expr {[dict get $point iptat] + $mean($conversion,vmres) - [block_sar $point [trial $cycle $code]]}]
      set read [expr {($start + ($cycle < 4 ? 14.9 : 13.9)) * $tick}]
      if {[interpolate $time $wave(cmp) $read] > $vlogic / 2.0} {
        lappend above $input
      } else {
        lappend below $input
      }
    }
  }
  # Near either end every decision can go one way; the offset is then put half an LSB
  # beyond the one bound, where it moves no code of a converter held at that end.
  if {![llength $below] && ![llength $above]} {
    fail "$path: no decision was read"
  } elseif {![llength $above]} {
    set low [tcl::mathfunc::max {*}$below]
    set high [expr {$low + $unit}]
    lappend notes "every decision was lost"
  } elseif {![llength $below]} {
    set high [tcl::mathfunc::min {*}$above]
    set low [expr {$high - $unit}]
    lappend notes "every decision was won"
  } else {
    set low [tcl::mathfunc::max {*}$below]
    set high [tcl::mathfunc::min {*}$above]
  }
  if {$low > $high + 0.25 * $unit} {
    fail "$path: decisions disagree by [format %.3f [expr {($low - $high) / $unit}]] LSB (lost for [format %.3f [expr {$low / $unit}]], won for [format %.3f [expr {$high / $unit}]] LSB)"
  }

  set shift 0.0
  foreach value $shifts {
    set shift [expr {$shift + $value / [llength $shifts]}]
  }
  return [dict create comparator [expr {($low + $high) / 2.0}] bracket [expr {abs($high - $low)}] \
    offset $offset gain $gain reset $mean(1,vmres) shift $shift shifts $shifts \
    ix $mean(1,ix) isar $mean(1,isar) unit $unit notes $notes input [expr {$input1 / $unit}]]
}

# NOISE DECK
# The front end held in the sampling phase (pha, phs and ph1 high) at the code nearest the
# mean, with ires into a diode, so the held residue does not enter. .noise gives the
# noise of the difference of the two sampler gates; referred through the low-frequency
# gain from a current into ix, it is the noise of the sampled I_X - I_SAR. KLU breaks
# .noise, so this deck keeps the default solver.
proc noise_deck {path header netlist stdcells vlogic temps codes nodes} {
  lassign $nodes gx gs gh qf qfn
  set vdd $::env(SIGNOFF_VDD)
  set levels {pha 1 phb 0 phs 1 ph1 1 php 0 phf 0 ph2 0}
  set phases {}
  foreach {name level} $levels {
    lappend phases "V$name ${name}s 0 [expr {$level * $vlogic}]"
    lappend phases "Xb$name ${name}l ${name}s vlog 0 sg13g2_buf_2"
    lappend phases "Xl$name vlog vdda 0 ${name}l ${name}_h ${name}_l vt_lsup"
  }
  set control {}
  foreach temp $temps code $codes index [lsearch -all $temps *] {
    lappend control "* [format %g $temp] C" "option temp=$temp"
    foreach bit {3 2 1 0} {
      lappend control "alter vd$bit dc=[expr {(($code >> $bit) & 1) * $vlogic}]"
    }
    lappend control "noise v($gx,$gs) iin dec 10 100 1e10" "setplot noise1" \
      "wrdata noise$index.txt onoise_spectrum inoise_spectrum" "destroy all"
  }

  set handle [open $path w]
  puts $handle "Veetad model characterisation: electronic noise of the sampled input
.include \"$header\"
.include \"$netlist\"
.include \"$stdcells\"

* The holder's gate floats while ph2 is low. With 1e14 ohm to ground the operating point
* at 105 C fell back to a transient one; 1e10 ohm defines it (the holder then clamps into
* its dummy load) and its noise, 4 fA/rtHz a node, is far below the samplers'.
.option rshunt=1e10
.nodeset v($gh)=[expr {$vdd - 0.75}] v($qf)=0 v($qfn)=$vdd v(q)=0 v(qn)=$vdd

* SUPPLIES
[supplies]

* TRIM WORD 16 AND THE DAC BITS
[logic_inputs 16 0 $vlogic]

* BLOCKS
[front_end]

* PHASES
[join $phases "\n"]

* CORE
Xcore vdda 0 ibias ix isar ires pha_h pha_l phb_h phb_l phs_h phs_l ph1_h php_h phf_h phf_l ph2_h ph2_l q qn vt_core
XMLr ires ires 0 0 sg13_hv_nmos w=2u l=2u as=1p ad=1p ps=5u pd=5u
Xldn vdda vlog 0 q cmp vt_lsdn
Xbc cmpl cmp vlog 0 sg13g2_buf_2
Cwix ix 0 20f
Cwisar isar 0 20f
Cwirefd irefd 0 10f
Cwibias ibias 0 10f
Iin 0 ix dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
[join $control "\n"]
.endc
.end"
  close $handle
}

# rms current of the sampled input, one conversion. The sampler's own noise is white to
# well above 12.5 kHz, one a frame, and a frame averages it over 64 conversions; the
# part below that is common to a frame, so it counts 64 times when injected as a white
# draw a conversion. A negative, zero or non-numeric density fails: the kit gives a
# fully-on switch negative thermal noise, which would read low or nan.
proc noise_rms {path} {
  set table [ascending [read_table $path ""]]
  set frequency [column $table frequency $path]
  set output [column $table onoise_spectrum $path]
  set input [column $table inoise_spectrum $path]
  foreach value [concat $output $input] {
    if {![string is double -strict $value] || !($value > 0)} {
      fail "$path holds a noise density of '$value'"
    }
  }
  set gain [expr {[lindex $output 0] / [lindex $input 0]}]
  set variance 0.0
  foreach low [lrange $frequency 0 end-1] high [lrange $frequency 1 end] \
      below [lrange $output 0 end-1] above [lrange $output 1 end] {
    set weight [expr {$high <= 12.5e3 ? 64.0 : 1.0}]
    set variance [expr {$variance + $weight * 0.5 * ($below ** 2 + $above ** 2) * ($high - $low)}]
  }
  return [expr {sqrt($variance) / $gain}]
}

# PARAMETER FILE
proc write_parameters {path blocks cores noise} {
  set lines {}
  foreach temp [dict get $blocks temps] value [dict get $blocks iptat] {
    lappend lines "iptat $temp $value"
  }
  foreach kind {iref irefd} {
    for {set word 0} {$word < 32} {incr word} {
      foreach temp [dict get $blocks temps] value [dict get $blocks currents $kind $word] {
        lappend lines "$kind $word $temp $value"
      }
    }
  }
  foreach bit {0 1 2 3} {
    set temps [dict get $blocks [expr {$bit == 3 ? "temps" : "few"}]]
    foreach temp $temps value [dict get $blocks weights $bit] {
      lappend lines "dac $bit $temp $value"
    }
  }
  foreach temp [dict get $blocks few] value [dict get $blocks zero] {
    lappend lines "dac_zero $temp $value"
  }
  dict for {temp core} $cores {
    foreach {name key} {comparator_offset comparator residue_offset offset residue_gain gain
                        residue_reset reset sample_shift shift} {
      lappend lines "$name $temp [dict get $core $key]"
    }
  }
  lappend lines "noise_rms $noise"

  # The holder's linear range, -1.5 to +2.5 LSB, is the design's; the holder bench
  # checks it, so the model clamps at its ends in units of the 25 C LSB.
  set unit [expr {[interpolate [dict get $blocks temps] [dict get $blocks currents irefd 16] 25.0] / 2.0}]
  lappend lines "residue_high [expr {2.5 * $unit}]" "residue_low [expr {-1.5 * $unit}]"

  set handle [open $path w]
  puts $handle [join $lines "\n"]
  close $handle
}

# MAIN
proc main {arguments} {
  set gain 0
  set noise_temp ""
  while {[string match -* [lindex $arguments 0]]} {
    switch -- [lindex $arguments 0] {
      -gain {
        set gain 1
        set arguments [lrange $arguments 1 end]
      }
      -noise {
        set noise_temp [number [lindex $arguments 1] "noise temperature"]
        set arguments [lrange $arguments 2 end]
      }
      default {
        fail "unknown option [lindex $arguments 0]"
      }
    }
  }
  if {[llength $arguments] < 2} {
    fail "usage: tclsh model/characterise.tcl \[-gain\] \[-noise T\] PARAMS T1 \[T2 ...\]"
  }
  if {$noise_temp ne "" && ($noise_temp < -40 || $noise_temp > 105)} {
    fail "noise temperature $noise_temp C lies outside -40 to 105 C"
  }
  set output [file normalize [lindex $arguments 0]]
  set temps {}
  foreach text [lrange $arguments 1 end] {
    set temp [number $text "temperature"]
    if {$temp < -40 || $temp > 105} {
      fail "temperature $temp C lies outside -40 to 105 C"
    }
    lappend temps $temp
  }
  if {[llength [lsort -unique -real $temps]] != [llength $temps]} {
    fail "a temperature is given twice: $temps"
  }
  set header [environment SIGNOFF_HEADER]
  set netlist [environment SIGNOFF_NETLIST]
  set vlogic [number [environment SIGNOFF_VLOGIC] SIGNOFF_VLOGIC]
  set vdd [number [environment SIGNOFF_VDD] SIGNOFF_VDD]
  set stdcells [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
  set dir [file join [environment SIGNOFF_DIR] characterise]
  file delete -force $dir
  file mkdir $dir
  cd $dir

  # BLOCKS
  set blocks [block_parameters $dir $header $netlist $stdcells $vlogic]

  # CORE
  lassign [core_nodes $netlist xcore {xshaper.gh xshaper.qh xshaper.qhb xshaper.qf xshaper.qfn xshaper.gx xshaper.gs}] \
    extracted nodes
  set plans {}
  set points {}
  foreach temp $temps {
    set point [block_point $blocks $temp]
    set mean [expr {([dict get $point iptat] - [block_sar $point 0]) / [dict get $point unit]}]
    lappend points $point
    lappend plans [plan $mean $gain]
  }
  set deck [file join $dir core.sp]
  core_deck $deck $header $netlist $stdcells $vlogic $temps $plans [lrange $nodes 0 4]
  ngspice $deck [file join $dir core.log]
  set cores [dict create]
  foreach temp $temps plan $plans point $points index [lsearch -all $temps *] {
    set core [core_point [file join $dir core$index.txt] $plan $point $vlogic]
    dict set cores $temp $core
    set unit [dict get $core unit]
    puts [format "characterise: %g C, codes %s; comparator offset %.3f LSB (bracket %.3f), residue offset %.4f LSB at an input of %.3f LSB, gain %.4f, reset %.3f LSB, sample shift %.4f LSB (%s), sampling at ix %.3f V, isar %.3f V" \
      $temp [lmap conversion $plan {lindex $conversion 1}] \
      [expr {[dict get $core comparator] / $unit}] [expr {[dict get $core bracket] / $unit}] \
      [expr {[dict get $core offset] / $unit}] [dict get $core input] [dict get $core gain] [expr {[dict get $core reset] / $unit}] \
      [expr {[dict get $core shift] / $unit}] [join [lmap value [dict get $core shifts] {format %.4f [expr {$value / $unit}]}] " "] \
      [dict get $core ix] [dict get $core isar]]
    foreach note [dict get $core notes] {
      puts "characterise: [format %g $temp] C, note: $note"
    }
  }

  # NOISE
  # At one temperature, the resolution's; without -noise the model is noiseless.
  set noise 0.0
  if {$noise_temp ne ""} {
    set point [block_point $blocks $noise_temp]
    set unit [dict get $point unit]
    set mean [expr {([dict get $point iptat] - [block_sar $point 0]) / $unit}]
    set deck [file join $dir noise.sp]
    noise_deck $deck $header $netlist $stdcells $vlogic [list $noise_temp] [list [expr {max(0, min(15, round($mean)))}]] \
      [lmap index {5 6 0 3 4} {lindex $nodes $index}]
    ngspice $deck [file join $dir noise.log]
    set noise [noise_rms [file join $dir noise0.txt]]
    if {!($noise > 0.001 * $unit && $noise < 1.0 * $unit)} {
      fail "noise of [format %.4g $noise] A rms at $noise_temp C is not plausible"
    }
    puts [format "characterise: %g C, electronic noise %.3f nA rms a conversion (.noise estimate)" $noise_temp [expr {1e9 * $noise}]]
  }

  write_parameters $output $blocks $cores $noise
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
  main $argv
}
