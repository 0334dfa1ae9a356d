// Filler, with no logic.
`timescale 1ns / 1ps
`celldefine
module limber_fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif
endmodule
`endcelldefine
