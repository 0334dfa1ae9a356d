* limber_sdcff_1 clock-to-Q with SDC falling 0.3 ns after CLK, Q falling, tt 25C 1.8 V

* GRID POINT OF THE CHARACTERISER'S SDC SCAN
.param vdd=1.8 slew_ns=0.04 load_pf=0.007071

* TIMING
* A clock pulse from 0.1 to 0.9 ns loads Q = 1 with SDC = 1. D falls at 1.0 ns,
* the measured CLK edge has its 50% point at 2.0 ns, and SDC falls with its
* 50% point 0.3 ns later.
.param ramp={slew_ns*1e-9/(0.8-0.2)}
.param edge_at=2.0e-9 sdc_at=2.3e-9

* MODELS AND CELL
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/limber_sdcff_1.spice"
.temp 25

Xcell clk d sdc q vpwr vgnd vpb vnb limber_sdcff_1
Cload q 0 {load_pf*1e-12}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0

* INPUTS
Vclk clk 0 PWL(0 0 0.1n 0 {0.1n+ramp} {vdd} 0.9n {vdd} {0.9n+ramp} 0 {edge_at-ramp/2} 0 {edge_at+ramp/2} {vdd})
Vd d 0 PWL(0 {vdd} 1.0n {vdd} {1.0n+ramp} 0)
Vsdc sdc 0 PWL(0 {vdd} {sdc_at-ramp/2} {vdd} {sdc_at+ramp/2} 0)

.option method=gear reltol=1e-4 klu
.csparam vdd={vdd}

.control
let half = vdd / 2
tran 1p 3.5n 0 2p
meas tran clock_to_q trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=1.5n
meas tran q_end find v(q) at=3.5n
echo "clock_to_q = $&clock_to_q"
echo "q_end = $&q_end"
.endc

.end
