// Must fail: VDD, a power pin, declared an input.
(* blackbox *)
module iref (input wire VDD, inout wire VSS, input wire EN, output wire IOUT0);
endmodule
