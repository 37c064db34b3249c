// Must fail: IOUT0 declared an input.
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, input wire EN, input wire IOUT0);
endmodule
