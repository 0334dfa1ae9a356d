* limber_fill_1
.subckt limber_fill_1 VPWR VGND VPB VNB
.ends
