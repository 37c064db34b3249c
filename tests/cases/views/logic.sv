// Must fail: not a blackbox (it drives its output).
(* blackbox *)
module iref (inout wire VDD, inout wire VSS, input wire EN, output wire IOUT0);
  assign IOUT0 = EN;
endmodule
