lassign $argv out corners
if {$out eq "" || $corners eq ""} {
  puts stderr "usage: tclsh benches/trimmed.tcl OUT CORNERS"
  exit 2
}
set signoff [expr {[info exists ::env(SIGNOFF)] ? $::env(SIGNOFF) : "signoff"}]
set config signoff/veetad.toml
set limit 0.3

# One figure 'name = value' of a command log; a missing or garbled one is an empty string.
proc figure {path name} {
  if {![file readable $path]} {
    return ""
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  if {[regexp -line "^$name = (\\S+)\\s*$" $text -> value] && [string is double -strict $value]} {
    return $value
  }
  return ""
}

proc command_log {folder bench} {
  set found [glob -nocomplain [file join $folder spec $bench * command.log]]
  return [expr {[llength $found] == 1 ? [lindex $found 0] : ""}]
}

# RUNS
# The model bench gives the corner's 25 C trim word; the top bench then converts at the
# corner's temperature with that word and compares the model at the same word.
set failed 0
puts [format "%-6s %5s %10s %10s %10s  %s" corner word mean_code model_lsb diff_lsb verdict]
foreach corner $corners {
  set model_out [file join $out model_$corner]
  catch {exec $signoff sim $config model --corner $corner --samples 0 --out $model_out \
      >& [file join $out model_$corner.log]}
  set word ""
  set log [command_log $model_out model]
  if {$log ne ""} {
    set channel [open $log r]
    regexp -line {^model bench: trim word (\d+), offset} [read $channel] -> word
    close $channel
  }
  if {$word eq ""} {
    puts [format "%-6s %5s %10s %10s %10s  %s" $corner - - - - "no trim word (see $model_out)"]
    set failed 1
    continue
  }
  set word [expr {int($word)}]

  set top_out [file join $out top_$corner]
  catch {exec $signoff sim $config top --corner $corner --samples 0 --at trim=$word --out $top_out \
      >& [file join $out top_$corner.log]}
  set log [command_log $top_out top]
  set mean [figure $log mean_code]
  set modelled [figure $log model_mean_code]
  set diff [figure $log model_diff_lsb]
  if {$mean eq "" || $modelled eq "" || $diff eq ""} {
    puts [format "%-6s %5d %10s %10s %10s  %s" $corner $word - - - "no figures (see $top_out)"]
    set failed 1
    continue
  }
  set verdict [expr {$diff <= $limit ? "met" : "missed"}]
  if {$diff > $limit} {
    set failed 1
  }
  puts [format "%-6s %5d %10.4f %10.4f %10.4f  %s" $corner $word $mean $modelled $diff $verdict]
}
exit $failed
