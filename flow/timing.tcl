# DABIF logic timing report

# Read the Liberty files of both corners
proc read_corners {slow_files fast_files} {
  define_corners slow fast
  foreach file $slow_files {
    read_liberty -corner slow $file
  }
  foreach file $fast_files {
    read_liberty -corner fast $file
  }
}

# Find the worst path of one check at one corner
proc worst_path {corner check} {
  set ends [find_timing_paths -path_delay $check -corner $corner -sort_by_slack -group_path_count 1]
  if {[llength $ends] == 0} {
    error "flow: no constrained $check path at the $corner corner"
  }
  set end [lindex $ends 0]
  set kind [expr {[$end is_path_delay] ? "max delay" : ([$end is_output_delay] ? "output" : "register")}]
  return [dict create slack [get_property $end slack] corner $corner kind $kind \
    start [get_full_name [get_property $end startpoint]] \
    end [get_full_name [get_property $end endpoint]]]
}

# Time the loaded netlist and print each corner's worst paths
proc report_netlist {label} {
  set result [dict create]
  foreach check {max min} name {setup hold} {
    set worst {}
    foreach corner {slow fast} {
      set path [worst_path $corner $check]
      set slack [dict get $path slack]
      if {abs($slack) > 1e6} {
        error "flow: the $label netlist has no constrained $name path at the $corner corner"
      }
      puts [format "flow: %s netlist, %s corner, %s slack %.3f ns from %s to %s (%s)" $label $corner $name \
        $slack [dict get $path start] [dict get $path end] [dict get $path kind]]
      if {$worst eq "" || $slack < [dict get $worst slack]} {
        set worst $path
      }
    }
    dict set result $name $worst
  }
  return $result
}
