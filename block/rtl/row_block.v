// Every row cell in use: an inverter chain, a delay line, a shift register and a Johnson counter.
module row_block (
  input  wire A,
  output wire Y,
  input  wire CLK,
  input  wire D,
  output wire Q,
  input  wire E,
  output wire X,
  input  wire SDC,
  output wire J
);

  wire [14:0] link;
  reg  [3:0]  shift;
  wire [2:0]  line;
  wire [3:0]  johnson;
  wire        johnson_d;

  limber_inv_1 stage0 (.A(A), .Y(link[0]));
  limber_inv_1 stage1 (.A(link[0]), .Y(link[1]));
  limber_inv_1 stage2 (.A(link[1]), .Y(link[2]));
  limber_inv_1 stage3 (.A(link[2]), .Y(link[3]));
  limber_inv_1 stage4 (.A(link[3]), .Y(link[4]));
  limber_inv_1 stage5 (.A(link[4]), .Y(link[5]));
  limber_inv_1 stage6 (.A(link[5]), .Y(link[6]));
  limber_inv_1 stage7 (.A(link[6]), .Y(link[7]));
  limber_inv_1 stage8 (.A(link[7]), .Y(link[8]));
  limber_inv_1 stage9 (.A(link[8]), .Y(link[9]));
  limber_inv_1 stage10 (.A(link[9]), .Y(link[10]));
  limber_inv_1 stage11 (.A(link[10]), .Y(link[11]));
  limber_inv_1 stage12 (.A(link[11]), .Y(link[12]));
  limber_inv_1 stage13 (.A(link[12]), .Y(link[13]));
  limber_inv_1 stage14 (.A(link[13]), .Y(link[14]));
  limber_inv_1 stage15 (.A(link[14]), .Y(Y));

  // mapped onto limber_dff_1 by dfflibmap
  always @(posedge CLK)
    shift <= {shift[2:0], D};

  assign Q = shift[3];

  // delay line of four stages
  limber_dly4_1 delay0 (.A(E), .X(line[0]));
  limber_dly4_1 delay1 (.A(line[0]), .X(line[1]));
  limber_dly4_1 delay2 (.A(line[1]), .X(line[2]));
  limber_dly4_1 delay3 (.A(line[2]), .X(X));

  // four-stage Johnson counter, SDC from a port
  limber_inv_1 feedback (.A(johnson[3]), .Y(johnson_d));
  limber_sdcff_1 count0 (.CLK(CLK), .D(johnson_d), .SDC(SDC), .Q(johnson[0]));
  limber_sdcff_1 count1 (.CLK(CLK), .D(johnson[0]), .SDC(SDC), .Q(johnson[1]));
  limber_sdcff_1 count2 (.CLK(CLK), .D(johnson[1]), .SDC(SDC), .Q(johnson[2]));
  limber_sdcff_1 count3 (.CLK(CLK), .D(johnson[2]), .SDC(SDC), .Q(johnson[3]));

  assign J = johnson[3];

endmodule
