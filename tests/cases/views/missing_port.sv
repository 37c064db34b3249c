// Must fail: no EN.
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, output wire IOUT0);
endmodule
