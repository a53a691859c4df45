# Icmil OpenSTA scripts: read a list from an environment variable (OpenSTA's command line takes no
# script arguments). Sourced by timed_path.tcl, multicorner.tcl and read_check.tcl.

# The non-empty lines of environment variable `name`, trimmed; an empty list when it is unset.
proc icmil_lines {name} {
  set out {}
  if {![info exists ::env($name)]} { return $out }
  foreach line [split $::env($name) "\n"] {
    set line [string trim $line]
    if {$line ne ""} { lappend out $line }
  }
  return $out
}
