// A small design of our own for the mapping test: only inversions, so that a library holding only
// inverters can map it. Each stage keeps its hierarchy, so that synthesis does not fold the double
// inversions of the chain; a second branch fans out from the first stage.
(* keep_hierarchy *)
module inv_stage (input a, output y);
  assign y = ~a;
endmodule

module inv_tree (input a, input b, output y_chain, output y_tap, output y_b);
  wire n1, n2, n3;
  inv_stage s1 (.a(a), .y(n1));
  inv_stage s2 (.a(n1), .y(n2));
  inv_stage s3 (.a(n2), .y(n3));
  inv_stage s4 (.a(n3), .y(y_chain));
  inv_stage t1 (.a(n1), .y(y_tap));
  assign y_b = ~b;
endmodule
