// Must fail: no blackbox attribute.
module iref (inout wire VDD, inout wire VSS, input wire EN, output wire IOUT0);
endmodule
