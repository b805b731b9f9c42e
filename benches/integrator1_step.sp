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
.param phase2    = 170n
.param vcm       = 1.5
.param vin       = 0.7
.param flip      = 0
.param sign      = {1 - 2*flip}
.param dfirst    = {vdd*(1 - flip)}
.param dsecond   = {vdd*flip}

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
* settle from the operating point. Cycle 14 carries the step, and its phase 2
* is stretched to 170 ns so that the same run gives the settled value. Up to
* the clock edge that ends a normal phase 2, the run is the clocked one.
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

* 0.7 Vref differential through 600 ohm per side, +0.7 Vref with flip = 0
* and -0.7 Vref with flip = 1
vinp_src inp_s 0 {vcm + sign*vin/2}
vinn_src inn_s 0 {vcm - sign*vin/2}
rinp inp_s inp 600
rinn inn_s inn 600

* With flip = 0, d follows HHHLHHHHHHLHHH in the warm-up and is low on the
* step, changing 10 ns into phase 1. x1 starts at -0.23 V and stays within
* -0.6 V to +0.1 V, so the step starts near -0.3 V and ends near +0.3 V, in
* the middle of the swing. The first cycles run while the common-mode loops
* recover and lose a little of their steps, so the start (x1_start) lies
* between -0.30 V and -0.19 V across the corners. flip = 1 mirrors d, the
* input and the initial x1, and gives the step of the other sign.
vd_src  d_s  0 pwl(0 {dfirst}
+ {delay + 3*period + 10n} {dfirst} {delay + 3*period + 11n} {dsecond}
+ {delay + 4*period + 10n} {dsecond} {delay + 4*period + 11n} {dfirst}
+ {delay + 10*period + 10n} {dfirst} {delay + 10*period + 11n} {dsecond}
+ {delay + 11*period + 10n} {dsecond} {delay + 11*period + 11n} {dfirst}
+ {delay + 14*period + 10n} {dfirst} {delay + 14*period + 11n} {dsecond})
vdb_src db_s 0 pwl(0 {dsecond}
+ {delay + 3*period + 10n} {dsecond} {delay + 3*period + 11n} {dfirst}
+ {delay + 4*period + 10n} {dfirst} {delay + 4*period + 11n} {dsecond}
+ {delay + 10*period + 10n} {dsecond} {delay + 10*period + 11n} {dfirst}
+ {delay + 11*period + 10n} {dfirst} {delay + 11*period + 11n} {dsecond}
+ {delay + 14*period + 10n} {dsecond} {delay + 14*period + 11n} {dfirst})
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

.ic v(x1p)={vcm - sign*0.115} v(x1n)={vcm + sign*0.115}
.ic v(xint1.sump)=1.5 v(xint1.sumn)=1.5
.ic v(x2p)=1.5 v(x2n)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

* The window runs 35 ns from the rise of p2d, or to the fall of p2 if that
* comes first. The step cycle's own p2 falls late, so the window is read
* from the cycle before it, whose clock is the same.
.control

foreach flip 0 1
  alterparam flip = $flip
  reset
  tran 50p 1.40u
  let half = v(avdd)[0]/2
  let x1 = v(x1p) - v(x1n)
  meas tran p2d_rise_before when v(p2d)=$&half rise=14
  meas tran p2_fall_before when v(p2)=$&half fall=15
  meas tran p1_fall when v(p1)=$&half fall=15
  meas tran p2d_rise when v(p2d)=$&half rise=15
  meas tran p2_fall when v(p2)=$&half fall=16
  let window = p2_fall_before - p2d_rise_before
  if window > 35n
    let window = 35n
  end
  let window_end = p2d_rise + window
  let start_at = p1_fall - 2n
  let settled_at = p2_fall - 2n
  meas tran x1_start find x1 at=$&start_at
  meas tran x1_window find x1 at=$&window_end
  meas tran x1_settled find x1 at=$&settled_at
  let step_v = x1_settled - x1_start
  let error_uv = abs(x1_window - x1_settled)*1e6
  let window_ns = window*1e9
  echo "window_ns = $&window_ns"
  if $flip = 0
    echo "step_rise_v = $&step_v"
    echo "settle_error_rise_uv = $&error_uv"
    set error_rise_uv = $&error_uv
  else
    echo "step_fall_v = $&step_v"
    echo "settle_error_fall_uv = $&error_uv"
    set error_fall_uv = $&error_uv
  end
end

* the row takes the worse of the two signs
let error_rise_uv = $error_rise_uv
let error_fall_uv = $error_fall_uv
let settle_error_uv = error_rise_uv
if error_fall_uv > error_rise_uv
  let settle_error_uv = error_fall_uv
end
echo "settle_error_uv = $&settle_error_uv"
.endc

.end
