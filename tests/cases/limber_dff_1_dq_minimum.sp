* limber_dff_1 D-to-CLK offset of the least D-to-Q delay, rising D, tt 25C 1.8 V

* GRID POINT
.param vdd=1.8 slew_ns=0.04 load_pf=0.007071

* TIMING
* A first clock pulse at 0.2 ns loads Q = 0. The measured clock edge has its
* 50% point at edge_at, and D rises with its 50% point offset before it.
.param edge_at=1.5e-9 stop_at=3e-9
.param ramp={slew_ns*1e-9/(0.8-0.2)}
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam edge_at={edge_at}
.csparam stop_at={stop_at}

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
Vclk clk 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd} 0.6n {vdd} {0.6n+ramp} 0 {edge_at-ramp/2} 0 {edge_at+ramp/2} {vdd})
Vd d 0 PWL(0 0 1 0)

.option klu

.control
* Every search value lives in the const plot, and each run's plot is
* destroyed once its delay is copied out.
setplot const
let half = vdd / 2
let late = edge_at - 1n

* GOLDEN-SECTION SEARCH OVER THE OFFSET
* An offset at which Q misses the new level scores 1 s, so the search moves away from it.
let low = -0.1n
let high = 0.3n
let ratio = 0.6180339887
let x1 = high - ratio * (high - low)
let x2 = low + ratio * (high - low)
let offset = x1
let d_start = edge_at - offset - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
tran 1p $&stop_at 0 2p
let dq = 1
meas tran dq trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1 td=$&late
set last = $curplot
setplot const
let f1 = {$last}.dq
destroy $last
let offset = x2
let d_start = edge_at - offset - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
tran 1p $&stop_at 0 2p
let dq = 1
meas tran dq trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1 td=$&late
set last = $curplot
setplot const
let f2 = {$last}.dq
destroy $last
let step = 0
while step < 14
  let lower = 0
  if f1 < f2
    let lower = 1
    let high = x2
    let x2 = x1
    let f2 = f1
    let x1 = high - ratio * (high - low)
    let offset = x1
  else
    let low = x1
    let x1 = x2
    let f1 = f2
    let x2 = low + ratio * (high - low)
    let offset = x2
  end
  let d_start = edge_at - offset - ramp / 2
  let d_end = d_start + ramp
  alter @vd[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
  tran 1p $&stop_at 0 2p
  let dq = 1
  meas tran dq trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1 td=$&late
  set last = $curplot
  setplot const
  if lower > 0
    let f1 = {$last}.dq
  else
    let f2 = {$last}.dq
  end
  destroy $last
  let step = step + 1
end

* RESULTS
let best_offset = (low + high) / 2
let best_dq = f1
if f2 < f1
  let best_dq = f2
end
echo "best_offset = $&best_offset"
echo "best_dq = $&best_dq"
.endc

.end
