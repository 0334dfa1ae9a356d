* limber_sdcff_1
.subckt limber_sdcff_1 CLK D SDC Q VPWR VGND VPB VNB
* SDC COMPLEMENT
XDN sdc_b SDC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDP sdc_b SDC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* CLOCK INVERTER
XCN clk_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCP clk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* DELAYED CLOCK, NAND OF CLK_B AND SDC, RESTING HIGH AT SDC = 0
XNN1 clk_d SDC nand_n VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNN2 nand_n clk_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNP1 clk_d SDC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNP2 clk_d clk_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SELECTOR ONTO THE MASTER CLOCK, CLK AT SDC = 0 AND CLK_D AT SDC = 1
XSN0 CLK sdc_b clk_m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSP0 CLK SDC clk_m VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XSN1 clk_d SDC clk_m VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XSP1 clk_d sdc_b clk_m VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* SLAVE CLOCK GATE, ALWAYS ON, EQUAL TO ONE SIDE OF THE SELECTOR
XWN CLK VPWR clk_s VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XWP CLK VGND clk_s VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* MASTER, OPEN WHILE CLK_M IS LOW AND CLK_B HIGH; THE KEEPER'S PULL-DOWN ALSO LETS GO WHEN CLK_S FALLS
XTMN D clk_b master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTMP D clk_m master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIMN master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XIMP master_b master VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XKMN1 master clk_m master_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKMN2 master_n master_b master_k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKMN3 master_k clk_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKMP1 master clk_b master_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKMP2 master_p master_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SLAVE, OPEN WHILE CLK_S IS HIGH AND CLK_B LOW
XTSN master_b clk_s slave VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XTSP master_b clk_b slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XISN slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XISP slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKSN1 slave clk_b slave_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKSN2 slave_n slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKSP1 slave clk_s slave_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKSP2 slave_p slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT INVERTER
XON Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP Q slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* GATED OUTPUT INVERTER, ON AT SDC = 1, WITH AN SDC COMPLEMENT OF ITS OWN
XHN sdc_bq SDC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHP sdc_bq SDC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGN1 Q SDC gate_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGN2 gate_n slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XGP1 Q sdc_bq gate_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XGP2 gate_p slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
