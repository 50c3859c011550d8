source [file join [file dirname [info script]] common.tcl]
bb_need {LIB NETLIST TOP FROM TO SLEW_NS LOAD_PF SDF}
bb_readable $::env(LIB)
bb_readable $::env(NETLIST)

# The caller fails on any "Warning" or "Error" line, so every message that is not a report is a failure.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
bb_constrain $::env(SLEW_NS) $::env(LOAD_PF)
set disabled [bb_disable_constant_edges]

# derates, when DERATE is set
if {[info exists ::env(DERATE)] && $::env(DERATE) ne ""} {
  bb_readable $::env(DERATE)
  source $::env(DERATE)
}

# time, write SDF, read it back and time again
bb_report_paths $::env(FROM) $::env(TO)
bb_enable_edges $disabled
write_sdf -digits 6 $::env(SDF)
read_sdf $::env(SDF)
puts "BBSDF read back"
bb_report_paths $::env(FROM) $::env(TO)
