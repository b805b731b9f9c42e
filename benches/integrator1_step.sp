integrator1_step
* ------------------------------------------------------------------------------
* integrator1_step.sp  first-integrator settling on its largest step
* ------------------------------------------------------------------------------

.include ../circuits/integrator1_leaf.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2_leaf.spice
.include ../circuits/integrator2.spice

* Integrating and switched-capacitor nodes have no DC path, so the operating
* point needs a shunt on every node. 10 Gohm keeps the operating point solvable
* at every corner and leaks under 0.1 mV onto both outputs alike over the run.
.option rshunt=1e10

* KLU solves the sparse matrix of the extracted leaf faster than the default
* solver, and changes no tolerance.
.option klu

.param period    = 81.3802083n
.param delay     = 5n
.param last_fall = {delay + 14*period + period/2}
.param phase2    = {period/2}
.param vcm       = 1.5
.param vin       = 0.7

* ------------------------------------------------------------------------------
* supplies and references
* ------------------------------------------------------------------------------

vavdd avdd 0 {vdd}

vrefp_src vrefp_s 0 2.0
vrefn_src vrefn_s 0 1.0
vcm_src   vcm_s   0 {vcm}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10

xbias avdd 0 ib1n ib1p ib2n ib2p bias

* ------------------------------------------------------------------------------
* clock
* ------------------------------------------------------------------------------

* Fourteen cycles let the switched-capacitor common-mode loops of both OTAs
* settle from the operating point. Cycle 14 carries the step, and phase2 sets
* the length of its phase 2 (half a period when clocked, 170 ns when slowed).
vclk clk_s 0 pwl(0 0
+ {delay + 0*period} 0 {delay + 0*period + 1n} {vdd}
+ {delay + 0*period + period/2} {vdd} {delay + 0*period + period/2 + 1n} 0
+ {delay + 1*period} 0 {delay + 1*period + 1n} {vdd}
+ {delay + 1*period + period/2} {vdd} {delay + 1*period + period/2 + 1n} 0
+ {delay + 2*period} 0 {delay + 2*period + 1n} {vdd}
+ {delay + 2*period + period/2} {vdd} {delay + 2*period + period/2 + 1n} 0
+ {delay + 3*period} 0 {delay + 3*period + 1n} {vdd}
+ {delay + 3*period + period/2} {vdd} {delay + 3*period + period/2 + 1n} 0
+ {delay + 4*period} 0 {delay + 4*period + 1n} {vdd}
+ {delay + 4*period + period/2} {vdd} {delay + 4*period + period/2 + 1n} 0
+ {delay + 5*period} 0 {delay + 5*period + 1n} {vdd}
+ {delay + 5*period + period/2} {vdd} {delay + 5*period + period/2 + 1n} 0
+ {delay + 6*period} 0 {delay + 6*period + 1n} {vdd}
+ {delay + 6*period + period/2} {vdd} {delay + 6*period + period/2 + 1n} 0
+ {delay + 7*period} 0 {delay + 7*period + 1n} {vdd}
+ {delay + 7*period + period/2} {vdd} {delay + 7*period + period/2 + 1n} 0
+ {delay + 8*period} 0 {delay + 8*period + 1n} {vdd}
+ {delay + 8*period + period/2} {vdd} {delay + 8*period + period/2 + 1n} 0
+ {delay + 9*period} 0 {delay + 9*period + 1n} {vdd}
+ {delay + 9*period + period/2} {vdd} {delay + 9*period + period/2 + 1n} 0
+ {delay + 10*period} 0 {delay + 10*period + 1n} {vdd}
+ {delay + 10*period + period/2} {vdd} {delay + 10*period + period/2 + 1n} 0
+ {delay + 11*period} 0 {delay + 11*period + 1n} {vdd}
+ {delay + 11*period + period/2} {vdd} {delay + 11*period + period/2 + 1n} 0
+ {delay + 12*period} 0 {delay + 12*period + 1n} {vdd}
+ {delay + 12*period + period/2} {vdd} {delay + 12*period + period/2 + 1n} 0
+ {delay + 13*period} 0 {delay + 13*period + 1n} {vdd}
+ {delay + 13*period + period/2} {vdd} {delay + 13*period + period/2 + 1n} 0
+ {delay + 14*period} 0 {delay + 14*period + 1n} {vdd}
+ {last_fall} {vdd} {last_fall + 1n} 0
+ {last_fall + phase2} 0 {last_fall + phase2 + 1n} {vdd})
rclk clk_s clk 50

xclock avdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* ------------------------------------------------------------------------------
* input and decision
* ------------------------------------------------------------------------------

* 0.7 Vref differential through 600 ohm per side
vinp_src inp_s 0 {vcm + vin/2}
vinn_src inn_s 0 {vcm - vin/2}
rinp inp_s inp 600
rinn inn_s inn 600

* d follows HHHLHHHHHHLHHH in the warm-up and is low on the step, changing
* 10 ns into phase 1. x1 starts at -0.23 V and stays within -0.6 V to +0.1 V,
* so the step starts near -0.3 V and ends near +0.3 V, in the middle of the
* swing. The first cycles run while the common-mode loops recover and lose a
* little of their steps, so the start (x1_start) lies between -0.30 V and
* -0.19 V across the corners.
vd_src  d_s  0 pwl(0 {vdd}
+ {delay + 3*period + 10n} {vdd} {delay + 3*period + 11n} 0
+ {delay + 4*period + 10n} 0 {delay + 4*period + 11n} {vdd}
+ {delay + 10*period + 10n} {vdd} {delay + 10*period + 11n} 0
+ {delay + 11*period + 10n} 0 {delay + 11*period + 11n} {vdd}
+ {delay + 14*period + 10n} {vdd} {delay + 14*period + 11n} 0)
vdb_src db_s 0 pwl(0 0
+ {delay + 3*period + 10n} 0 {delay + 3*period + 11n} {vdd}
+ {delay + 4*period + 10n} {vdd} {delay + 4*period + 11n} 0
+ {delay + 10*period + 10n} 0 {delay + 10*period + 11n} {vdd}
+ {delay + 11*period + 10n} {vdd} {delay + 11*period + 11n} 0
+ {delay + 14*period + 10n} 0 {delay + 14*period + 11n} {vdd})
rd  d_s  d  50
rdb db_s db 50

* trim code 16 and chop low, at avdd levels
vhigh high 0 {vdd}
vlow  low  0 0

* ------------------------------------------------------------------------------
* first integrator and its load
* ------------------------------------------------------------------------------

xint1 avdd 0 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ high low low high low high low high low high low high ib1n ib1p integrator1
xint2 avdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ ib2n ib2p integrator2

.ic v(x1p)=1.385 v(x1n)=1.615 v(xint1.sump)=1.5 v(xint1.sumn)=1.5
.ic v(x2p)=1.5 v(x2n)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

.control

* clocked run, up to just past the end of the window
tran 50p 1.26u
let half = v(avdd)[0]/2
let x1 = v(x1p) - v(x1n)
meas tran p2d_rise when v(p2d)=$&half rise=15
meas tran p2_fall when v(p2)=$&half fall=16
let window_end = p2d_rise + 35n
if p2_fall < window_end
  let window_end = p2_fall
end
meas tran x1_clocked find x1 at=$&window_end
let window_ns = (window_end - p2d_rise)*1e9
set window_ns = $&window_ns

* A value crosses the reset as a string of six digits, which would leave x1
* to the nearest microvolt, so it goes across in millivolts and the rest.
let x1_clocked_mv = floor(x1_clocked*1e3)
let x1_clocked_rest_uv = (x1_clocked*1e3 - x1_clocked_mv)*1e3
set x1_clocked_mv = $&x1_clocked_mv
set x1_clocked_rest_uv = $&x1_clocked_rest_uv

* same start, with phase 2 of the step cycle stretched to 170 ns
alterparam phase2 = 170n
reset
tran 50p 1.40u
let half = v(avdd)[0]/2
let x1 = v(x1p) - v(x1n)
meas tran slow_p1_fall when v(p1)=$&half fall=15
meas tran slow_p2_fall when v(p2)=$&half fall=16
let start_at = slow_p1_fall - 2n
let settled_at = slow_p2_fall - 2n
meas tran x1_start find x1 at=$&start_at
meas tran x1_settled find x1 at=$&settled_at

let step_v = x1_settled - x1_start
let x1_clocked = $x1_clocked_mv*1e-3 + $x1_clocked_rest_uv*1e-6
let settle_error_uv = abs(x1_clocked - x1_settled)*1e6
echo "step_v = $&step_v"
echo "window_ns = $window_ns"
echo "settle_error_uv = $&settle_error_uv"
.endc

.end
