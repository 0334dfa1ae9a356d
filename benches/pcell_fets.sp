* PCell sweep: saturation current, extracted over schematic
* Written by python3 -m limber.sweep from the sweep parameters.

* pc_nfet_min
Vle1 vdd le1 0
Xle1 le1 vdd 0 0 pc_nfet_min
Vsc1 vdd sc1 0
Xsc1M1 sc1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pc_nfet_max
Vle2 vdd le2 0
Xle2 le2 vdd 0 0 pc_nfet_max
Vsc2 vdd sc2 0
Xsc2M1 sc2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.65 l=0.15
* pc_nfet_f4
Vle3 vdd le3 0
Xle3 le3 vdd 0 0 pc_nfet_f4
Vsc3 vdd sc3 0
Xsc3M1 sc3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4
* pc_nfet_l500_c3
Vle4 vdd le4 0
Xle4 le4 vdd 0 0 pc_nfet_l500_c3
Vsc4 vdd sc4 0
Xsc4M1 sc4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 m=2
* pc_pfet_min
Vle5 le5 0 0
Xle5 le5 0 vdd vdd pc_pfet_min
Vsc5 sc5 0 0
Xsc5M1 sc5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pc_pfet_max
Vle6 le6 0 0
Xle6 le6 0 vdd vdd pc_pfet_max
Vsc6 sc6 0 0
Xsc6M1 sc6 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15
* pc_pfet_f2_c3
Vle7 le7 0 0
Xle7 le7 0 vdd vdd pc_pfet_f2_c3
Vsc7 sc7 0 0
Xsc7M1 sc7 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 m=2
* pc_hvt_min
Vle8 le8 0 0
Xle8 le8 0 vdd vdd pc_hvt_min
Vsc8 sc8 0 0
Xsc8M1 sc8 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pc_hvt_l1000_c4
Vle9 le9 0 0
Xle9 le9 0 vdd vdd pc_hvt_l1000_c4
Vsc9 sc9 0 0
Xsc9M1 sc9 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.65 l=1 m=2
* pc_nfet_series
Vle10 vdd le10 0
Xle10 le10 vdd 0 0 pc_nfet_series
Vsc10 vdd sc10 0
Xsc10M1 sc10 vdd x10 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xsc10M2 x10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* pc_pfet_shared
Vle11 le11 0 0
Xle11 le11 0 vdd vdd pc_pfet_shared
Vsc11 sc11 0 0
Xsc11M1 sc11 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 m=2
* pc_tap_substrate
Vle12 vdd le12 0
Xle12 le12 vdd 0 0 pc_tap_substrate
Vsc12 vdd sc12 0
Xsc12M1 sc12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pc_tap_well
Vle13 le13 0 0
Xle13 le13 0 vdd vdd pc_tap_well
Vsc13 sc13 0 0
Xsc13M1 sc13 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* pc_ring_p_large
Vle14 vdd le14 0
Xle14 le14 vdd 0 0 pc_ring_p_large
Vsc14 vdd sc14 0
Xsc14M1 sc14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pc_ring_n_large
Vle15 le15 0 0
Xle15 le15 0 vdd vdd pc_ring_n_large
Vsc15 sc15 0 0
Xsc15M1 sc15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pc_via_m1
Vle16 vdd le16 0
Xle16 le16 vdd 0 0 pc_via_m1
Vsc16 vdd sc16 0
Xsc16M1 sc16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pc_via_m2
Vle17 vdd le17 0
Xle17 le17 vdd 0 0 pc_via_m2
Vsc17 vdd sc17 0
Xsc17M1 sc17 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pc_via_m2_3x2
Vle18 vdd le18 0
Xle18 le18 vdd 0 0 pc_via_m2_3x2
Vsc18 vdd sc18 0
Xsc18M1 sc18 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
Vdd vdd 0 {vdd}

.control
op
let ratio1 = i(vle1) / i(vsc1)
echo "ion_ratio = $&ratio1"
let ratio2 = i(vle2) / i(vsc2)
echo "ion_ratio = $&ratio2"
let ratio3 = i(vle3) / i(vsc3)
echo "ion_ratio = $&ratio3"
let ratio4 = i(vle4) / i(vsc4)
echo "ion_ratio = $&ratio4"
let ratio5 = i(vle5) / i(vsc5)
echo "ion_ratio = $&ratio5"
let ratio6 = i(vle6) / i(vsc6)
echo "ion_ratio = $&ratio6"
let ratio7 = i(vle7) / i(vsc7)
echo "ion_ratio = $&ratio7"
let ratio8 = i(vle8) / i(vsc8)
echo "ion_ratio = $&ratio8"
let ratio9 = i(vle9) / i(vsc9)
echo "ion_ratio = $&ratio9"
let ratio10 = i(vle10) / i(vsc10)
echo "ion_ratio = $&ratio10"
let ratio11 = i(vle11) / i(vsc11)
echo "ion_ratio = $&ratio11"
let ratio12 = i(vle12) / i(vsc12)
echo "ion_ratio = $&ratio12"
let ratio13 = i(vle13) / i(vsc13)
echo "ion_ratio = $&ratio13"
let ratio14 = i(vle14) / i(vsc14)
echo "ion_ratio = $&ratio14"
let ratio15 = i(vle15) / i(vsc15)
echo "ion_ratio = $&ratio15"
let ratio16 = i(vle16) / i(vsc16)
echo "ion_ratio = $&ratio16"
let ratio17 = i(vle17) / i(vsc17)
echo "ion_ratio = $&ratio17"
let ratio18 = i(vle18) / i(vsc18)
echo "ion_ratio = $&ratio18"
.endc
.end
