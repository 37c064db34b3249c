// Must fail: EN and IOUT0 swapped in the port order.
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, output wire IOUT0, input wire EN);
endmodule
