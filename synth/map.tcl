# Map synth/inv_tree.v with one Liberty library, using only that library's cells.
# Environment: LIB (the Liberty file), CELL (its inverter for Yosys's $_NOT_), OUT (the netlist to
# write), MAP (a scratch file for the techmap). ABC refuses a library of one cell class ("Library with
# only 1 cell classes cannot be used"), as a library of inverters alone is, so $_NOT_ is techmapped.
yosys -import
foreach var {LIB CELL OUT MAP} {
  if {![info exists ::env($var)]} { error "map.tcl: $var is not set" }
}
if {![file readable $::env(LIB)]} { error "map.tcl: cannot read $::env(LIB)" }
set f [open $::env(MAP) w]
puts $f "module \\\$_NOT_ (A, Y);\n  input A;\n  output Y;\n  $::env(CELL) _TECHMAP_REPLACE_ (.A(A), .Y(Y));\nendmodule"
close $f
read_liberty -lib $::env(LIB)
read_verilog [file join [file dirname [info script]] inv_tree.v]
synth -top inv_tree -noabc
techmap -map $::env(MAP)
opt_clean -purge
check -assert
stat
write_verilog -noattr -noexpr $::env(OUT)
