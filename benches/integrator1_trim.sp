integrator1_trim
* ------------------------------------------------------------------------------
* integrator1_trim.sp  input gain, offset and trim steps against chop
* ------------------------------------------------------------------------------

.include ../circuits/integrator1_leaf.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2_leaf.spice
.include ../circuits/integrator2.spice

* Integrating and switched-capacitor nodes have no DC path, so the operating
* point needs a shunt on every node. 10 Gohm keeps the operating point solvable
* at every corner and leaks onto both outputs alike.
.option rshunt=1e10

* KLU solves the sparse matrix of the extracted leaf faster than the default
* solver, and changes no tolerance.
.option klu

.param period = 81.3802083n
.param delay  = 5n
.param vcm    = 1.5
.param vin    = 0.5
.param vref   = 1.0

* ------------------------------------------------------------------------------
* supplies, references and clock
* ------------------------------------------------------------------------------

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

vrefp_src vrefp_s 0 {vcm + vref/2}
vrefn_src vrefn_s 0 {vcm - vref/2}
vcm_src   vcm_s   0 {vcm}
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10

vclk clk_s 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50

xbias  avdd 0 ib1n ib1p ib2n ib2p bias
xclock avdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* ------------------------------------------------------------------------------
* input, decision, trim and chop
* ------------------------------------------------------------------------------

* 0.5 Vref differential through 600 ohm per side
vinp_src inp_s 0 {vcm + vin/2}
vinn_src inn_s 0 {vcm - vin/2}
rinp inp_s inp 600
rinn inn_s inn 600

* The first 12 cycles let the common-mode loops settle. Each setting then
* holds for four cycles with d as HHLH (LLLH with chop high), which leaves x1
* where it started. The steps of the L cycle and of the H cycle after it give
* the input gain (half their sum) and the reference gain (half their
* difference). Settings in order: code 16, 0, 1, 2, 4, 8, two spare cycles,
* then code 16 with chop high. d changes 10 ns and trim 3 ns into phase 1.
vd_src  d_s  0 pwl(0 {vdd}
+ {delay + 2*period + 10n} {vdd} {delay + 2*period + 10n + 1n} 0
+ {delay + 3*period + 10n} 0 {delay + 3*period + 10n + 1n} {vdd}
+ {delay + 6*period + 10n} {vdd} {delay + 6*period + 10n + 1n} 0
+ {delay + 7*period + 10n} 0 {delay + 7*period + 10n + 1n} {vdd}
+ {delay + 10*period + 10n} {vdd} {delay + 10*period + 10n + 1n} 0
+ {delay + 11*period + 10n} 0 {delay + 11*period + 10n + 1n} {vdd}
+ {delay + 14*period + 10n} {vdd} {delay + 14*period + 10n + 1n} 0
+ {delay + 15*period + 10n} 0 {delay + 15*period + 10n + 1n} {vdd}
+ {delay + 18*period + 10n} {vdd} {delay + 18*period + 10n + 1n} 0
+ {delay + 19*period + 10n} 0 {delay + 19*period + 10n + 1n} {vdd}
+ {delay + 22*period + 10n} {vdd} {delay + 22*period + 10n + 1n} 0
+ {delay + 23*period + 10n} 0 {delay + 23*period + 10n + 1n} {vdd}
+ {delay + 26*period + 10n} {vdd} {delay + 26*period + 10n + 1n} 0
+ {delay + 27*period + 10n} 0 {delay + 27*period + 10n + 1n} {vdd}
+ {delay + 30*period + 10n} {vdd} {delay + 30*period + 10n + 1n} 0
+ {delay + 31*period + 10n} 0 {delay + 31*period + 10n + 1n} {vdd}
+ {delay + 34*period + 10n} {vdd} {delay + 34*period + 10n + 1n} 0
+ {delay + 35*period + 10n} 0 {delay + 35*period + 10n + 1n} {vdd}
+ {delay + 38*period + 10n} {vdd} {delay + 38*period + 10n + 1n} 0
+ {delay + 41*period + 10n} 0 {delay + 41*period + 10n + 1n} {vdd})
vdb_src db_s 0 pwl(0 0
+ {delay + 2*period + 10n} 0 {delay + 2*period + 10n + 1n} {vdd}
+ {delay + 3*period + 10n} {vdd} {delay + 3*period + 10n + 1n} 0
+ {delay + 6*period + 10n} 0 {delay + 6*period + 10n + 1n} {vdd}
+ {delay + 7*period + 10n} {vdd} {delay + 7*period + 10n + 1n} 0
+ {delay + 10*period + 10n} 0 {delay + 10*period + 10n + 1n} {vdd}
+ {delay + 11*period + 10n} {vdd} {delay + 11*period + 10n + 1n} 0
+ {delay + 14*period + 10n} 0 {delay + 14*period + 10n + 1n} {vdd}
+ {delay + 15*period + 10n} {vdd} {delay + 15*period + 10n + 1n} 0
+ {delay + 18*period + 10n} 0 {delay + 18*period + 10n + 1n} {vdd}
+ {delay + 19*period + 10n} {vdd} {delay + 19*period + 10n + 1n} 0
+ {delay + 22*period + 10n} 0 {delay + 22*period + 10n + 1n} {vdd}
+ {delay + 23*period + 10n} {vdd} {delay + 23*period + 10n + 1n} 0
+ {delay + 26*period + 10n} 0 {delay + 26*period + 10n + 1n} {vdd}
+ {delay + 27*period + 10n} {vdd} {delay + 27*period + 10n + 1n} 0
+ {delay + 30*period + 10n} 0 {delay + 30*period + 10n + 1n} {vdd}
+ {delay + 31*period + 10n} {vdd} {delay + 31*period + 10n + 1n} 0
+ {delay + 34*period + 10n} 0 {delay + 34*period + 10n + 1n} {vdd}
+ {delay + 35*period + 10n} {vdd} {delay + 35*period + 10n + 1n} 0
+ {delay + 38*period + 10n} 0 {delay + 38*period + 10n + 1n} {vdd}
+ {delay + 41*period + 10n} {vdd} {delay + 41*period + 10n + 1n} 0)
rd  d_s  d  50
rdb db_s db 50

* trim word and chop at dvdd levels
vtrim4 trim_in4 0 pwl(0 {dvdd}
+ {delay + 16*period + 3n} {dvdd} {delay + 16*period + 3n + 1n} 0
+ {delay + 36*period + 3n} 0 {delay + 36*period + 3n + 1n} {dvdd})
vtrim3 trim_in3 0 pwl(0 0
+ {delay + 32*period + 3n} 0 {delay + 32*period + 3n + 1n} {dvdd}
+ {delay + 36*period + 3n} {dvdd} {delay + 36*period + 3n + 1n} 0)
vtrim2 trim_in2 0 pwl(0 0
+ {delay + 28*period + 3n} 0 {delay + 28*period + 3n + 1n} {dvdd}
+ {delay + 32*period + 3n} {dvdd} {delay + 32*period + 3n + 1n} 0)
vtrim1 trim_in1 0 pwl(0 0
+ {delay + 24*period + 3n} 0 {delay + 24*period + 3n + 1n} {dvdd}
+ {delay + 28*period + 3n} {dvdd} {delay + 28*period + 3n + 1n} 0)
vtrim0 trim_in0 0 pwl(0 0
+ {delay + 20*period + 3n} 0 {delay + 20*period + 3n + 1n} {dvdd}
+ {delay + 24*period + 3n} {dvdd} {delay + 24*period + 3n + 1n} 0)
vchop chop_in 0 pwl(0 0
+ {delay + 38*period + 3n} 0 {delay + 38*period + 3n + 1n} {dvdd})

xshift avdd 0 dvdd 0 d p2 bitstream bit_clk trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 chop_in
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b chop chopb levelshift

* output loads of the logic that follows
cbit  bitstream 0 20f
cbclk bit_clk   0 20f

* ------------------------------------------------------------------------------
* first integrator and its load
* ------------------------------------------------------------------------------

xint1 avdd 0 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b chop chopb ib1n ib1p
+ integrator1
xint2 avdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ ib2n ib2p integrator2

.ic v(x1p)=1.545 v(x1n)=1.455 v(xint1.sump)=1.5 v(xint1.sumn)=1.5
.ic v(x2p)=1.5 v(x2n)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5

.tran 50p {delay + 42*period + 35n}

* ------------------------------------------------------------------------------
* measurement
* ------------------------------------------------------------------------------

* x1 30 ns into phase 1 of each cycle used
.meas tran x14 find par('v(x1p)-v(x1n)') at={delay + 14*period + 30n}
.meas tran x15 find par('v(x1p)-v(x1n)') at={delay + 15*period + 30n}
.meas tran x16 find par('v(x1p)-v(x1n)') at={delay + 16*period + 30n}
.meas tran x18 find par('v(x1p)-v(x1n)') at={delay + 18*period + 30n}
.meas tran x19 find par('v(x1p)-v(x1n)') at={delay + 19*period + 30n}
.meas tran x20 find par('v(x1p)-v(x1n)') at={delay + 20*period + 30n}
.meas tran x22 find par('v(x1p)-v(x1n)') at={delay + 22*period + 30n}
.meas tran x23 find par('v(x1p)-v(x1n)') at={delay + 23*period + 30n}
.meas tran x24 find par('v(x1p)-v(x1n)') at={delay + 24*period + 30n}
.meas tran x26 find par('v(x1p)-v(x1n)') at={delay + 26*period + 30n}
.meas tran x27 find par('v(x1p)-v(x1n)') at={delay + 27*period + 30n}
.meas tran x28 find par('v(x1p)-v(x1n)') at={delay + 28*period + 30n}
.meas tran x30 find par('v(x1p)-v(x1n)') at={delay + 30*period + 30n}
.meas tran x31 find par('v(x1p)-v(x1n)') at={delay + 31*period + 30n}
.meas tran x32 find par('v(x1p)-v(x1n)') at={delay + 32*period + 30n}
.meas tran x34 find par('v(x1p)-v(x1n)') at={delay + 34*period + 30n}
.meas tran x35 find par('v(x1p)-v(x1n)') at={delay + 35*period + 30n}
.meas tran x36 find par('v(x1p)-v(x1n)') at={delay + 36*period + 30n}
.meas tran x40 find par('v(x1p)-v(x1n)') at={delay + 40*period + 30n}
.meas tran x41 find par('v(x1p)-v(x1n)') at={delay + 41*period + 30n}
.meas tran x42 find par('v(x1p)-v(x1n)') at={delay + 42*period + 30n}

* input and reference gains of each setting
.meas tran in_c16  param='(x16 - x14)/(2*vin)'
.meas tran ref_c16 param='(2*x15 - x14 - x16)/(2*vref)'
.meas tran in_c0  param='(x20 - x18)/(2*vin)'
.meas tran ref_c0 param='(2*x19 - x18 - x20)/(2*vref)'
.meas tran in_c1  param='(x24 - x22)/(2*vin)'
.meas tran ref_c1 param='(2*x23 - x22 - x24)/(2*vref)'
.meas tran in_c2  param='(x28 - x26)/(2*vin)'
.meas tran ref_c2 param='(2*x27 - x26 - x28)/(2*vref)'
.meas tran in_c4  param='(x32 - x30)/(2*vin)'
.meas tran ref_c4 param='(2*x31 - x30 - x32)/(2*vref)'
.meas tran in_c8  param='(x36 - x34)/(2*vin)'
.meas tran ref_c8 param='(2*x35 - x34 - x36)/(2*vref)'
.meas tran in_x16  param='(x42 - x40)/(2*vin)'
.meas tran ref_x16 param='(2*x41 - x40 - x42)/(2*vref)'

* input gain relative to the reference path at code 16 (Cin/Cref)
* Each reading holds the input-referred offset over vin as well. Chop high
* turns the input's sign and leaves the offset's, so half the difference of
* the two readings is the gain and half their sum is the offset.
.meas tran input_gain_chop_low  param='in_c16/ref_c16'
.meas tran input_gain_chop_high param='in_x16/ref_x16'
.meas tran input_gain_code16    param='(input_gain_chop_low - input_gain_chop_high)/2'

* input-referred offset, positive when x1 integrates as if inp - inn were
* higher by that much with chop low
.meas tran input_offset_mv param='1e3*vin*(input_gain_chop_low + input_gain_chop_high)/(input_gain_chop_low - input_gain_chop_high)'

* reference gain change per code step, in percent, against code 0
.meas tran trim_step_pct_code16 param='100*(ref_c16/ref_c0 - 1)/16'
.meas tran trim_step_pct_bit0   param='100*(ref_c1/ref_c0 - 1)'
.meas tran trim_step_pct_bit1   param='100*(ref_c2/ref_c0 - 1)/2'
.meas tran trim_step_pct_bit2   param='100*(ref_c4/ref_c0 - 1)/4'
.meas tran trim_step_pct_bit3   param='100*(ref_c8/ref_c0 - 1)/8'

.end
