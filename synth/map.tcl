yosys -import
foreach var {LIB OUT GATES MAP} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "map.tcl: $var is not set" }
}
foreach var {LIB MAP} {
  if {![file readable $::env($var)]} { error "map.tcl: cannot read $::env($var)" }
}
set here [file dirname [info script]]
read_liberty -lib $::env(LIB)
read_verilog [file join $here nor_aoi_mux.v]
synth -top nor_aoi_mux -flatten -noabc

# ABC maps to the gate types of the library's cell classes (abc -g: NOT, and NOR, NAND, NMUX for its
# nor3, a2bb2oi and mux2i cells), and the techmap written by timing/mapped_cells.py puts the library's
# cell in each gate, tying the pins the gate does not use to constants. This stands in for
# `abc -liberty`, which does not map with these libraries. Run on this machine (Yosys 0.69, 2026-12-20)
# with a library of only inv, nor3, a2bb2oi and mux2i cells, ABC's &nf crashed (Yosys: "ABC failed with
# status B"; yosys-abc alone: SIGSEGV, and SIGABRT with a buffer added), and `map` and `amap` failed too
# ("Could not match both phases of AIG node"; "make sure that the supergate library has equivalents of
# AND2 or NAND2"). &nf mapped the design with no warning once a buffer and a two-input gate were in the
# library (a scratch copy of the kit's Liberty cut to those four cells and buf_1 and nand2_1).
# signoff/pending keeps brief:yosys-abc-mapping.
# abc_gates.script is Yosys's default script for -g without `scorr` and `dretime`, which are for
# sequential logic (scorr warns on a combinational network).
abc -g $::env(GATES) -script [file join $here abc_gates.script]
techmap -map $::env(MAP)
opt_clean -purge
check -assert
stat -liberty $::env(LIB)
write_verilog -noattr -noexpr $::env(OUT)
