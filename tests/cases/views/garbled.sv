// Must fail: Icarus refuses it (no semicolon after the port list, a stray word).
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, input wire EN, output wire IOUT0)
  garbage here
endmodule
