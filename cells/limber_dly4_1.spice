* limber_dly4_1
.subckt limber_dly4_1 A X VPWR VGND VPB VNB
XN1 stage1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 stage1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XN2 stage2 stage1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 stage2 stage1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XN3 stage3 stage2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP3 stage3 stage2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
XN4 X stage3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP4 X stage3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15
.ends
