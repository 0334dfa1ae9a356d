* limber_sdcff_1 clock-to-Q and least D-to-Q, falling D, SDC = 1, every transient run to 3 ns, tt 25C 1.8 V

* POINT OF THE SDC_GAIN BENCH
.param vdd=1.8 slew_ns=0.15

* TIMING
* A clock pulse from 0.05 to 0.95 ns loads Q = 1. The measured CLK edge has
* its 50% point at edge_at, and D falls with its 50% point offset before it.
* Every transient runs to stop_at, whether or not Q has switched.
.param edge_at=1.4e-9 stop_at=3e-9 long_setup=0.7e-9
.param ramp={slew_ns*1e-9/(0.8-0.2)}
.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam edge_at={edge_at}
.csparam stop_at={stop_at}
.csparam long_setup={long_setup}

* MODELS AND CELLS
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "cells/limber_sdcff_1.spice"
.temp 25

Xdut clk d sdc q vpwr vgnd vpwr vgnd limber_sdcff_1
Xload0 clk q sdc q_load0 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload1 clk q sdc q_load1 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload2 clk q sdc q_load2 vpwr vgnd vpwr vgnd limber_sdcff_1
Xload3 clk q sdc q_load3 vpwr vgnd vpwr vgnd limber_sdcff_1

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* INPUTS
Vclk clk 0 PWL(0 0 0.05n 0 0.1n {vdd} 0.95n {vdd} 1n 0 {edge_at-ramp/2} 0 {edge_at+ramp/2} {vdd})
Vd d 0 PWL(0 {vdd} 1 {vdd})
Vsdc sdc 0 {vdd}

.option method=gear reltol=1e-4 klu

.control
setplot const
let half = vdd / 2
let late = edge_at - 0.3n

* CLOCK-TO-Q WITH D SETTLED
let d_start = edge_at - long_setup - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 $&vdd $&d_start $&vdd $&d_end 0 ]
tran 1p $&stop_at 0 20p
let tcq = 1
meas tran tcq trig v(clk) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&late
set last = $curplot
setplot const
let tcq_long = {$last}.tcq
destroy $last

* GOLDEN-SECTION SEARCH OVER THE OFFSET
* An offset at which Q misses the new level scores 1 s, so the search moves away from it.
let low = -0.3n
let high = 0.6n
let ratio = 0.6180339887
let x1 = high - ratio * (high - low)
let x2 = low + ratio * (high - low)
let offset = x1
let d_start = edge_at - offset - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 $&vdd $&d_start $&vdd $&d_end 0 ]
tran 1p $&stop_at 0 20p
let dq = 1
meas tran dq trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=1 td=$&late
set last = $curplot
setplot const
let f1 = {$last}.dq
destroy $last
let offset = x2
let d_start = edge_at - offset - ramp / 2
let d_end = d_start + ramp
alter @vd[pwl] = [ 0 $&vdd $&d_start $&vdd $&d_end 0 ]
tran 1p $&stop_at 0 20p
let dq = 1
meas tran dq trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=1 td=$&late
set last = $curplot
setplot const
let f2 = {$last}.dq
destroy $last
let step = 0
while step < 8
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
  alter @vd[pwl] = [ 0 $&vdd $&d_start $&vdd $&d_end 0 ]
  tran 1p $&stop_at 0 20p
  let dq = 1
  meas tran dq trig v(d) val=$&half fall=1 targ v(q) val=$&half fall=1 td=$&late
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
let best_dq = f1
if f2 < f1
  let best_dq = f2
end
echo "tcq_long = $&tcq_long"
echo "best_dq = $&best_dq"
.endc

.end
