proc bb_need {vars} {
  foreach var $vars {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
      puts "Error: $var is not set"
      exit 1
    }
  }
}

proc bb_readable {path} {
  if {![file readable $path]} {
    puts "Error: cannot read $path"
    exit 1
  }
}

# a combinational design against a virtual clock, with input slew and output load
proc bb_constrain {slew_ns load_pf} {
  create_clock -name vclk -period 10
  set_input_delay 0 -clock vclk [all_inputs]
  set_output_delay 0 -clock vclk [all_outputs]
  set_input_transition $slew_ns [all_inputs]
  set_load $load_pf [all_outputs]
}

# OpenSTA 3.1.0 disables the timing edges that the netlist's tie-offs leave unable to switch (the other
# sense of a mux select, a `when` group of another state), and its delay calculator still merges their
# output slews into the driven pin, so the next stage takes a slew from an arc that cannot switch.
# Disable each such edge by constraint too, which the delay calculator does honour. A non_unate edge
# is flagged while only some of its arcs are off, so it is left alone unless none can switch.
proc bb_disable_constant_edges {} {
  set edges {}
  foreach edge [sta::disabled_edges_sorted] {
    set whole [expr {[$edge sense] ne "non_unate" || [$edge sim_timing_sense] eq "none"}]
    if {[$edge is_disabled_constant] && ![$edge is_disabled_constraint] && $whole} {
      set_disable_timing $edge
      lappend edges $edge
    }
  }
  puts "BBDISABLED [llength $edges]"
  return $edges
}

# write_sdf gives a disabled edge zero delays, which read_sdf then puts on the enabled group of the same
# pins: enable the edges again before the SDF round trip
proc bb_enable_edges {edges} {
  foreach edge $edges {
    unset_disable_timing $edge
  }
}

# one line per input and output edge with a path from port `from` to port `to`:
#   BBPATH <input edge> <output edge> <arrival at `to`, ns> <largest transition at `to`, ns>
# OpenSTA's constant propagation of the netlist's tie-offs decides which output edges an input edge
# reaches through a non_unate arc. An input edge that reaches none fails.
proc bb_report_paths {from to} {
  foreach edge {rise fall} {
    set found 0
    foreach out {rise fall} {
      set ends [find_timing_paths -${edge}_from [get_ports $from] -${out}_to [get_ports $to] \
                  -path_delay max]
      if {[llength $ends] > 1} {
        puts "Error: [llength $ends] paths from $edge of $from to $out of $to"
        exit 1
      }
      if {[llength $ends] == 1} {
        set points [get_property [lindex $ends 0] points]
        set arrival [get_property [lindex $points end] arrival]
        puts "BBPATH $edge $out $arrival [get_property [get_ports $to] slew_max_$out]"
        incr found
      }
    }
    if {$found == 0} {
      puts "Error: no path from $edge of $from to $to"
      exit 1
    }
  }
}
