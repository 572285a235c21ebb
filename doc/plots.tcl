lassign $argv run out
if {$run eq "" || $out eq ""} {
  puts stderr "usage: tclsh doc/plots.tcl SIGNOFF_RUN_FOLDER OUT_FOLDER"
  exit 2
}
set spec [file join $run spec]
set data [file join $run plots]
file mkdir $data

proc fail {message} {
  puts stderr "plots: $message"
  exit 1
}

proc slurp {path} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  return $text
}

proc gnuplot {script} {
  set channel [open "|gnuplot 2>@1" w]
  puts $channel $script
  if {[catch {close $channel} message]} {
    fail "gnuplot: $message"
  }
}

# ERROR AGAINST TEMPERATURE
# Each model run leaves sweep.csv (temperature, trimmed and untrimmed error in K).
set corners {tt slow fast}
set colours {tt "#1f77b4" slow "#d62728" fast "#2ca02c"}
foreach corner $corners {
  set runs [lsort [glob -nocomplain -type d [file join $spec model ${corner}_sample_*]]]
  if {[llength $runs] == 0} {
    fail "no mismatch samples of the model bench at $corner under $spec"
  }
  set handle [open [file join $data error_$corner.txt] w]
  foreach folder $runs {
    set path [file join $folder sweep.csv]
    if {![file readable $path]} {
      fail "no sweep.csv in $folder"
    }
    foreach line [lrange [split [string trim [slurp $path]] "\n"] 1 end] {
      puts $handle [join [split $line ","] " "]
    }
    puts $handle "\n"
  }
  close $handle
  dict set counts $corner [llength $runs]
}

foreach {kind column title} {trimmed 2 "after the one-point trim at 25 C" untrimmed 3 "untrimmed (word 16, no offset)"} {
  set plots {}
  foreach corner $corners {
    lappend plots "'[file join $data error_$corner.txt]' using 1:$column with lines lc rgb '[dict get $colours $corner]' title '$corner, [dict get $counts $corner] samples'"
  }
  set limit [expr {$kind eq "trimmed" ? 4 : 8}]
  gnuplot "
    set terminal pngcairo size 640,400 font ',10'
    set output '[file join $out error_$kind.png]'
    set title 'Model: reading error $title'
    set xlabel 'temperature (C)'
    set ylabel 'error (K)'
    set grid
    set key bottom right
    set xrange \[-40:105\]
    set yrange \[-[expr {$limit + 1}]:[expr {$limit + 1}]\]
    set arrow from -40,$limit to 105,$limit nohead dt 2 lc rgb 'black'
    set arrow from -40,-$limit to 105,-$limit nohead dt 2 lc rgb 'black'
    plot [join $plots ", "]
  "
}

# RESIDUE TRAJECTORY
# r(k) = r(k-1) + mean - code(k) over the 16 kept conversions of the top bench, for the
# transistors (raw conversion lines of top.log) and the model (model conversion lines).
proc trajectory {codes path} {
  set mean [expr {[::tcl::mathop::+ {*}$codes] / double([llength $codes])}]
  set handle [open $path w]
  set residue 0.0
  set index 0
  puts $handle "0 0"
  foreach code $codes {
    incr index
    set residue [expr {$residue + $mean - $code}]
    puts $handle "$index $residue"
  }
  close $handle
}

set plots {}
foreach corner $corners {
  set folder [file join $spec top $corner]
  set log [file join $folder command.log]
  if {![file readable $log]} {
    fail "no command.log of the top bench at $corner"
  }
  set text [slurp $log]
  set transistors [regexp -all -inline -line {^raw conversion \d+ (\d+)\s*$} $text]
  set model [regexp -all -inline -line {^model conversion \d+ (\d+)\s*$} $text]
  set transistors [lmap {whole code} $transistors {set code}]
  set model [lmap {whole code} $model {set code}]
  if {[llength $transistors] != 16 || [llength $model] != 16} {
    fail "expected 16 transistor and 16 model codes at $corner, found [llength $transistors] and [llength $model]"
  }
  trajectory $transistors [file join $data residue_$corner.txt]
  trajectory $model [file join $data residue_model_$corner.txt]
  set colour [dict get $colours $corner]
  lappend plots "'[file join $data residue_$corner.txt]' with linespoints lc rgb '$colour' pt 7 title '$corner, transistors'"
  lappend plots "'[file join $data residue_model_$corner.txt]' with linespoints lc rgb '$colour' dt 2 pt 6 title '$corner, model'"
}
gnuplot "
  set terminal pngcairo size 640,400 font ',10'
  set output '[file join $out residue.png]'
  set title 'Residue trajectory over the 16 kept conversions of the top bench'
  set xlabel 'conversion'
  set ylabel 'residue (LSB)'
  set grid
  set key outside right
  plot [join $plots ", "]
"
puts "plots: [file join $out error_trimmed.png], [file join $out error_untrimmed.png], [file join $out residue.png]"
