module nor_aoi_mux (input a, input b, input c, input d, input s, output y_nor, output y_aoi,
                    output y_mux, output y_inv);
  // one output per cell class of the libraries: nor3, a2bb2oi, mux2i and the inverter
  assign y_nor = ~(a | b | c);
  assign y_aoi = (a | b) & ~(c & d);
  assign y_mux = ~(s ? b : a);
  assign y_inv = ~d;
endmodule
