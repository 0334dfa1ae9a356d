* limber_sdcff_1 hold of a rising D at SDC = 1, tt 25C 1.8 V

* GRID POINT
.param vdd=1.8 slew_ns=0.04 load_pf=0.007071

* TIMING
* A first clock pulse from 0.2 to 1.0 ns loads Q = 1 with D high. D falls at
* 1.1 ns, so the measured clock edge at edge_at loads Q = 0, and D rises again
* offset after that edge's 50% point.
.param edge_at=2.0e-9 stop_at=3.5e-9
.param hold_at=0 tolerance=3p
.param ramp={slew_ns*1e-9/(0.8-0.2)}
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam edge_at={edge_at}
.csparam stop_at={stop_at}
.csparam hold_at={hold_at}
.csparam tolerance={tolerance}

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
Vclk clk 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd} 1.0n {vdd} {1.0n+ramp} 0 {edge_at-ramp/2} 0 {edge_at+ramp/2} {vdd})
Vd d 0 PWL(0 0 1 0)
Vsdc sdc 0 {vdd}

.option method=gear reltol=1e-4 klu

.control
* Every search value lives in the const plot, and each run's plot is
* destroyed once its figures are copied out. A run passes when Q ends low
* and its clock-to-Q is within 10% of the run with D rising 1 ns late.
setplot const
let half = vdd / 2
let low_end = 0.1 * vdd
let late = edge_at - 0.3n
let d_fall = 1.1n
let d_low = d_fall + ramp

* REFERENCE
let offset = 1n
let d_start = edge_at + offset - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 $&vdd $&d_fall $&vdd $&d_low 0 $&d_start 0 $&d_end $&vdd ]
tran 1p $&stop_at 0 2p
let tcq = 1
meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&late
set last = $curplot
setplot const
let reference = {$last}.tcq
destroy $last
let limit = 1.1 * reference

* TWO OFFSETS
* D rises tolerance before and after the hold under test, hold_at, which the
* test writes in place of the 0 below. The hold lies within the tolerance of
* this deck's own 10% push-out when the later offset passes and the earlier
* one fails.
let runs = 0
while runs < 2
  let offset = hold_at - tolerance
  if runs > 0
    let offset = hold_at + tolerance
  end
  let d_start = edge_at + offset - ramp / 2
  let d_end = d_start + ramp
  alter @vd[pwl] = [ 0 $&vdd $&d_fall $&vdd $&d_low 0 $&d_start 0 $&d_end $&vdd ]
  tran 1p $&stop_at 0 2p
  let tcq = 1
  meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&late
  meas tran q_end find v(q) at=$&stop_at
  set last = $curplot
  setplot const
  let q_end = {$last}.q_end
  let tcq = {$last}.tcq
  let passed = 0
  if q_end < low_end
    if tcq <= limit
      let passed = 1
    end
  end
  destroy $last
  if runs > 0
    let late_passed = passed
  else
    let early_passed = passed
  end
  let runs = runs + 1
end

* RESULTS
echo "reference = $&reference"
echo "early_passed = $&early_passed"
echo "late_passed = $&late_passed"
.endc

.end
