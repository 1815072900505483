// Rietra: 5-bit step attenuator hard macro, 0 to 15.5 dB, 50 ohm, 2.4 to 2.5 GHz.
// Blackbox for placing the macro in a digital top; the layout is build/gds/rietra.gds and its
// abstract lef/rietra.lef. RFI and RFO are 50 ohm RF ports, VDD and VSS the supply.
(* blackbox *)
module rietra (
    inout  wire       RFI,
    inout  wire       RFO,
    input  wire [4:0] D,
    input  wire [2:0] T4,
    input  wire [2:0] T8,
    input  wire       GS,
    inout  wire       VDD,
    inout  wire       VSS
);
endmodule
