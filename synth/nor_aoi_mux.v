// A small design of our own for the mapping check: its logic needs the functions of the cell classes
// the libraries hold, a 3-input NOR, an AND-OR-INVERT term with two inverted inputs ((a|b)&!(c&d), the
// function of a2bb2oi), a 2:1 multiplexer with inverted output (mux2i) and an inversion.
module nor_aoi_mux (input a, input b, input c, input d, input s, output y_nor, output y_aoi,
                    output y_mux, output y_inv);
  assign y_nor = ~(a | b | c);
  assign y_aoi = (a | b) & ~(c & d);
  assign y_mux = ~(s ? b : a);
  assign y_inv = ~d;
endmodule
