// scout-iref: the macro iref as a blackbox, for chip-level netlists
// (hand-written). Ports in the order of `.subckt iref` (spice/iref.spice)
// and the pins of its LEF abstract (build/lef/iref.lef); no logic: the
// macro is analog and its behaviour is in the datasheet. tests/test_views.py
// checks this view against both.
//   VDD, VSS      the one supply, 1.62..1.98 V (inout: power pins)
//   VBG           the chip bandgap's 1.2 V (analog input, draws under 1 uA)
//   EN            high = on; low = every branch off, outputs off
//   RANGE         low = 20 uA an output, high = 5 uA
//   TC4..TC0      TC code, static (default 16)
//   MAG5..MAG0    magnitude code, static (default 32)
//   IOUT0..IOUT3  20 uA sourced each, 0.3 V .. VDD - 0.5 V
(* blackbox *)
module iref (
    inout  wire VDD,
    inout  wire VSS,
    input  wire VBG,
    input  wire EN,
    input  wire RANGE,
    input  wire TC4,
    input  wire TC3,
    input  wire TC2,
    input  wire TC1,
    input  wire TC0,
    input  wire MAG5,
    input  wire MAG4,
    input  wire MAG3,
    input  wire MAG2,
    input  wire MAG1,
    input  wire MAG0,
    output wire IOUT0,
    output wire IOUT1,
    output wire IOUT2,
    output wire IOUT3
);
endmodule
