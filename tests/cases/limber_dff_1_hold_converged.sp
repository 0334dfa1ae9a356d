* limber_dff_1 hold of a rising D, CLK slew 0.04 ns, D slew 0.5 ns, tt 25C 1.8 V,
* at a time step where the pushed-out clock-to-Q has converged

* GRID POINT
.param vdd=1.8 clock_slew_ns=0.04 data_slew_ns=0.5 load_pf=0.007071

* TIMING
* A first clock pulse from 0.2 to 1.0 ns loads Q = 1 with D high. D falls in
* 10 ps at 1.1 ns, so the measured clock edge at edge_at loads Q = 0, and D
* rises again offset after that edge's 50% point (the 50% points of both
* ramps). Ramps are straight, full swing in slew / 0.6.
.param edge_at=2.5e-9 stop_at=4.5e-9 reference_offset=1.25e-9
.param hold_at=0 tolerance=2p
.param clock_ramp={clock_slew_ns*1e-9/0.6} data_ramp={data_slew_ns*1e-9/0.6}
.csparam vdd={vdd}
.csparam data_ramp={data_ramp}
.csparam edge_at={edge_at}
.csparam stop_at={stop_at}
.csparam reference_offset={reference_offset}
.csparam hold_at={hold_at}
.csparam tolerance={tolerance}

* MODELS AND CELL
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/limber_dff_1.spice"
.temp 25

Xcell clk d q vpwr vgnd vpb vnb limber_dff_1
Cload q 0 {load_pf*1e-12}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0

* INPUTS
Vclk clk 0 PWL(0 0 0.2n 0 {0.2n+clock_ramp} {vdd} 1.0n {vdd} {1.0n+clock_ramp} 0
+ {edge_at-clock_ramp/2} 0 {edge_at+clock_ramp/2} {vdd})
Vd d 0 PWL(0 0 1 0)

* A maximum step of 1 ps with reltol 1e-4 gave push-outs within 0.01
* percentage points of those at 0.25 ps with reltol 1e-5 at -43.8 and -38.7 ps.
.option method=gear reltol=1e-4 klu

.control
* Every value lives in the const plot, and each run's plot is destroyed
* once its figures are copied out. A run's push-out is its clock-to-Q over
* the reference's, less 1, and 1 when Q does not end low.
setplot const
let half = vdd / 2
let low_end = 0.1 * vdd
let late = edge_at - 0.3n
let q_at = stop_at - 10p
let d_fall = 1.1n
let d_low = d_fall + 10p
let offsets = vector(3)
let offsets[0] = reference_offset
let offsets[1] = hold_at - tolerance
let offsets[2] = hold_at + tolerance
let delays = vector(3)
let ends = vector(3)
let k = 0
while k < 3
  let d_start = edge_at + offsets[k] - data_ramp / 2
  let d_end = d_start + data_ramp
  alter @vd[pwl] = [ 0 $&vdd $&d_fall $&vdd $&d_low 0 $&d_start 0 $&d_end $&vdd ]
  tran 1p $&stop_at 0 1p
  let tcq = 1
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&late
  meas tran q_end find v(q) at=$&q_at
  set last = $curplot
  setplot const
  let delays[k] = {$last}.tcq
  let ends[k] = {$last}.q_end
  destroy $last
  let k = k + 1
end

* RESULTS
let reference = delays[0]
let reference_end = ends[0]
let early_push = 1
if ends[1] < low_end
  let early_push = delays[1] / reference - 1
end
let late_push = 1
if ends[2] < low_end
  let late_push = delays[2] / reference - 1
end
echo "reference_end = $&reference_end"
echo "reference = $&reference"
echo "early_push = $&early_push"
echo "late_push = $&late_push"
.endc

.end
