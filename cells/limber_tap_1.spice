* limber_tap_1
.subckt limber_tap_1 VPWR VGND VPB VNB
.ends
