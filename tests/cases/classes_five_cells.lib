/* Written for bondbreak's tests: the five cells' pins and functions, no tables (timing/mapped_cells.py
   reads only `direction` and `function`). */
library ("bb_classes") {
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("sky130_fd_sc_hd__inv_8") {
    pin ("A") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A)"; }
  }
  cell ("sky130_fd_sc_hd__nor3_1") {
    pin ("A") { direction : "input"; }
    pin ("B") { direction : "input"; }
    pin ("C") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "(!A&!B&!C)"; }
  }
  cell ("sky130_fd_sc_hd__a2bb2oi_1") {
    pin ("A1_N") { direction : "input"; }
    pin ("A2_N") { direction : "input"; }
    pin ("B1") { direction : "input"; }
    pin ("B2") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "((A1_N|A2_N)&!(B1&B2))"; }
  }
  cell ("sky130_fd_sc_hd__mux2i_2") {
    pin ("A0") { direction : "input"; }
    pin ("A1") { direction : "input"; }
    pin ("S") { direction : "input"; }
    pin ("Y") { direction : "output"; function : "((!A0&!S)|(!A1&S))"; }
  }
}
