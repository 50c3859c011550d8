# Read one Liberty and a netlist (a mapped design or a timed-path chain), time it, write SDF, read the
# SDF back and time it again; with DERATE set, source that derate Tcl first. Every message that is not
# a report is a failure: the caller fails on any "Warning" or "Error" line.
# Environment: LIB, NETLIST, TOP, FROM, TO, SLEW_NS, LOAD_PF, SDF; optional DERATE.
source [file join [file dirname [info script]] common.tcl]
bb_need {LIB NETLIST TOP FROM TO SLEW_NS LOAD_PF SDF}
bb_readable $::env(LIB)
bb_readable $::env(NETLIST)
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
bb_constrain $::env(SLEW_NS) $::env(LOAD_PF)
if {[info exists ::env(DERATE)] && $::env(DERATE) ne ""} {
  bb_readable $::env(DERATE)
  source $::env(DERATE)
}
bb_report_paths $::env(FROM) $::env(TO)
write_sdf -digits 6 $::env(SDF)
read_sdf $::env(SDF)
puts "BBSDF read back"
bb_report_paths $::env(FROM) $::env(TO)
