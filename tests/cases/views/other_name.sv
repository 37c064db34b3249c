// Must fail: the module is not iref.
(* blackbox *)
module iref_x (inout wire VDD, inout wire VSS, input wire EN, output wire IOUT0);
endmodule
