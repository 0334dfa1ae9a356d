* limber_sdcff_1 at SDC = 1: the pull of four D pins on the Q that drives them, tt 25C 1.8 V
*
* A first clock pulse (0.2 to 0.6 ns) loads Q = 0 into the driving cell and
* into the masters of the four load cells. A second pulse (1.0 to 2.0 ns)
* loads Q = 1 into the driving cell while the loads take the old 0. When CLK
* falls at 2.0 ns the loads' masters open on Q = 1, and the deck prints the
* least level of Q in the 0.6 ns after that edge, with Q just before it.

* GRID POINT
.param vdd=1.8 ramp=50p

* MODELS AND CELLS
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/limber_sdcff_1.spice"
.temp 25

Xdrive clk d sdc q vpwr vgnd vpwr vgnd limber_sdcff_1
Xload0 clk q sdc q0 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload1 clk q sdc q1 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload2 clk q sdc q2 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload3 clk q sdc q3 vpwr vgnd vpwr vgnd limber_sdcff_1

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* INPUTS
Vclk clk 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd} 0.6n {vdd} {0.6n+ramp} 0 1.0n 0 {1.0n+ramp} {vdd} 2.0n {vdd} {2.0n+ramp} 0)
Vd d 0 PWL(0 0 0.7n 0 {0.7n+ramp} {vdd})
Vsdc sdc 0 {vdd}

.option method=gear reltol=1e-4 klu

.control
tran 1p 2.6n 0 10p
meas tran q_before find v(q) at=1.95n
meas tran q_least min v(q) from=2.0n to=2.6n
echo "q_before = $&q_before"
echo "q_least = $&q_least"
.endc

.end
