// Inverter.
`timescale 1ns / 1ps
`celldefine
module limber_inv_1 (A, Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VPWR, VGND, VPB, VNB;
`endif

  assign Y = ~A;
endmodule
`endcelldefine
