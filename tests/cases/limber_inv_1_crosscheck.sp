* limber_inv_1 delay and supply charge at slew 0.15 ns, load 7.071 fF, tt 25C 1.8 V

* GRID POINT
.param vdd=1.8 slew_ns=0.15 load_pf=0.007071

* TIMING
* A falls at a_fall_at (Y rises) and rises at a_rise_at (Y falls). Each charge
* window opens before its input edge and closes after, and the second edge is
* placed after the first window closes to keep the two windows apart.
.param before=0.5e-9 after=2e-9 a_fall_at=1e-9
.param ramp={slew_ns*1e-9/(0.8-0.2)}
.param a_rise_at={a_fall_at+ramp+after+before}

.csparam vdd={vdd}
.csparam ramp={ramp}
.csparam before={before}
.csparam after={after}
.csparam a_fall_at={a_fall_at}
.csparam a_rise_at={a_rise_at}

* MODELS AND CELL
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "build/extracted/limber_inv_1.spice"
.temp 25

Xcell a y vpwr vgnd vpb vnb limber_inv_1
Cload y 0 {load_pf*1e-12}

* SUPPLIES
Vpwr vpwr 0 {vdd}
Vpb vpb 0 {vdd}
Vgnd vgnd 0 0
Vnb vnb 0 0

* INPUT
Va a 0 PWL(0 {vdd} {a_fall_at} {vdd} {a_fall_at+ramp} 0 {a_rise_at} 0 {a_rise_at+ramp} {vdd})

.control
let half = vdd / 2
let rise_from = a_fall_at - before
let rise_to = a_fall_at + ramp + after
let fall_from = a_rise_at - before
let fall_to = a_rise_at + ramp + after
tran 1p $&fall_to 0 2p

* DELAYS
meas tran rise_delay trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran fall_delay trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1

* SUPPLY CHARGE
meas tran q_vpwr_rise integ i(vpwr) from=$&rise_from to=$&rise_to
meas tran q_vpb_rise integ i(vpb) from=$&rise_from to=$&rise_to
meas tran q_vpwr_fall integ i(vpwr) from=$&fall_from to=$&fall_to
meas tran q_vpb_fall integ i(vpb) from=$&fall_from to=$&fall_to

* RESULTS
echo "rise_delay = $&rise_delay"
echo "fall_delay = $&fall_delay"
echo "q_vpwr_rise = $&q_vpwr_rise"
echo "q_vpb_rise = $&q_vpb_rise"
echo "q_vpwr_fall = $&q_vpwr_fall"
echo "q_vpb_fall = $&q_vpb_fall"
.endc

.end
