// The toy macro's view as it should be: it must pass.
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, input wire EN, output wire IOUT0);
endmodule
