* limber_dff_1
.subckt limber_dff_1 CLK D Q VPWR VGND VPB VNB
* CLOCK INVERTER
XCN clk_b CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCP clk_b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15

* MASTER, OPEN WHILE CLK IS LOW
XTMN D clk_b master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTMP D CLK master VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XIMN master_b master VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIMP master_b master VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XKMN1 master CLK master_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKMN2 master_n master_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKMP1 master clk_b master_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKMP2 master_p master_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SLAVE, OPEN WHILE CLK IS HIGH
XTSN master_b CLK slave VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTSP master_b clk_b slave VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XISN slave_b slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XISP slave_b slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKSN1 slave clk_b slave_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKSN2 slave_n slave_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKSP1 slave CLK slave_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKSP2 slave_p slave_b VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT INVERTER
XON Q slave VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XOP Q slave VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
.ends
