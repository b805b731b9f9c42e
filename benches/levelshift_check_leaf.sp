levelshift_check on the drawn level shifter alone
* ------------------------------------------------------------------------------
* levelshift_check_leaf.sp  level shifter power-up, delay and timing
* ------------------------------------------------------------------------------

.param period        = 81.3802083n
.param half          = {vdd/2}
.param dvdd_half     = {dvdd/2}
.param avdd_high     = {0.9*vdd}
.param avdd_low      = {0.1*vdd}

* supplies ramp in 100 ns, the trim inputs flip once, then the clock starts
.param ramp          = 100n
.param check1        = {10n + ramp + 1u}
.param flip          = {check1 + 50n}
.param check2        = {flip + 1u}
.param clock_start   = {check2 + 100n}
.param measure_start = {clock_start + 3*period}

* Ideal d and p2 with the edges that the comparator and the clock generator
* give on the modulator's loads at typical: 0.5 ns rise and fall, p2 rising
* 4.1 ns after the middle of the period and falling 1.45 ns after its start,
* d changing 5 ns after each period starts.
.param edge          = 0.5n
.param p2_rise       = {period/2 + 4.1n}
.param p2_high       = {period/2 - 2.65n}
.param d_delay       = 5n

* ------------------------------------------------------------------------------
* supplies
* ------------------------------------------------------------------------------

vavdd avdd 0 pwl(0 0 10n 0 {10n + ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 10n 0 {10n + ramp} {dvdd})
vavss avss 0 0
vdvss dvss 0 0

* ------------------------------------------------------------------------------
* bitstream and its clock, avdd level
* ------------------------------------------------------------------------------

vp2 p2 0 pulse(0 {vdd} {clock_start + p2_rise - edge/2} {edge} {edge} {p2_high - edge} {period})
vd  d  0 pulse(0 {vdd} {clock_start + d_delay - edge/2} {edge} {edge} {period - edge} {2*period})

* ------------------------------------------------------------------------------
* trim inputs
* ------------------------------------------------------------------------------

* pattern 1 0 1 0 1 0 on trim_in4..0 and chop_in until flip, inverted after
vone  onesrc  0 pwl(0 0 10n 0 {10n + ramp} {dvdd} {flip} {dvdd} {flip + 1n} 0)
vzero zerosrc 0 pwl(0 0 {flip} 0 {flip + 1n} {dvdd})
rtrim4 onesrc  trim_in4 600
rtrim3 zerosrc trim_in3 600
rtrim2 onesrc  trim_in2 600
rtrim1 zerosrc trim_in1 600
rtrim0 onesrc  trim_in0 600
rchop  zerosrc chop_in  600

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

xdut avdd avss dvdd dvss d p2 bitstream bit_clk
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 chop_in
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b chop chopb
+ levelshift

* digital input loads, estimated
cbitstream bitstream 0 20f
cbit_clk   bit_clk   0 20f

* trim switch gate loads, estimated
ctrim4  trim4  0 50f
ctrim4b trim4b 0 50f
ctrim3  trim3  0 50f
ctrim3b trim3b 0 50f
ctrim2  trim2  0 50f
ctrim2b trim2b 0 50f
ctrim1  trim1  0 50f
ctrim1b trim1b 0 50f
ctrim0  trim0  0 50f
ctrim0b trim0b 0 50f
cchop   chop   0 50f
cchopb  chopb  0 50f

.tran 0.5n {measure_start + 2*period}

* ------------------------------------------------------------------------------
* up-shifters
* ------------------------------------------------------------------------------

.meas tran a4  find v(trim4)  at={check1}
.meas tran a4b find v(trim4b) at={check1}
.meas tran a3  find v(trim3)  at={check1}
.meas tran a3b find v(trim3b) at={check1}
.meas tran a2  find v(trim2)  at={check1}
.meas tran a2b find v(trim2b) at={check1}
.meas tran a1  find v(trim1)  at={check1}
.meas tran a1b find v(trim1b) at={check1}
.meas tran a0  find v(trim0)  at={check1}
.meas tran a0b find v(trim0b) at={check1}
.meas tran ac  find v(chop)   at={check1}
.meas tran acb find v(chopb)  at={check1}

.meas tran b4  find v(trim4)  at={check2}
.meas tran b4b find v(trim4b) at={check2}
.meas tran b3  find v(trim3)  at={check2}
.meas tran b3b find v(trim3b) at={check2}
.meas tran b2  find v(trim2)  at={check2}
.meas tran b2b find v(trim2b) at={check2}
.meas tran b1  find v(trim1)  at={check2}
.meas tran b1b find v(trim1b) at={check2}
.meas tran b0  find v(trim0)  at={check2}
.meas tran b0b find v(trim0b) at={check2}
.meas tran bc  find v(chop)   at={check2}
.meas tran bcb find v(chopb)  at={check2}

* an output counts as failed unless it is within 10 percent of its rail
.meas tran fail_1 param='(a4 < avdd_high) + (a4b > avdd_low) + (a3 > avdd_low) + (a3b < avdd_high) + (a2 < avdd_high) + (a2b > avdd_low) + (a1 > avdd_low) + (a1b < avdd_high) + (a0 < avdd_high) + (a0b > avdd_low) + (ac > avdd_low) + (acb < avdd_high)'
.meas tran fail_2 param='(b4 > avdd_low) + (b4b < avdd_high) + (b3 < avdd_high) + (b3b > avdd_low) + (b2 > avdd_low) + (b2b < avdd_high) + (b1 < avdd_high) + (b1b > avdd_low) + (b0 > avdd_low) + (b0b < avdd_high) + (bc < avdd_high) + (bcb > avdd_low)'
.meas tran up_failures param='fail_1 + fail_2'

* switching time of one up-shifter after the flip, for information
.meas tran t_trim4_fall when v(trim4)=half fall=1 td={flip}
.meas tran up_switch_ns param='1e9*(t_trim4_fall - flip)'

* settled supply current, both supplies, with the clock still stopped
.meas tran i_av_static avg i(vavdd) from={check2 - 100n} to={check2}
.meas tran i_dv_static avg i(vdvdd) from={check2 - 100n} to={check2}
.meas tran levelshift_static_na param='-1e9*(i_av_static + i_dv_static)'

* ------------------------------------------------------------------------------
* down-shifters
* ------------------------------------------------------------------------------

.meas tran t_d_rise   when v(d)=half              rise=1 td={measure_start}
.meas tran t_bs_rise  when v(bitstream)=dvdd_half rise=1 td={measure_start}
.meas tran t_d_fall   when v(d)=half              fall=1 td={measure_start}
.meas tran t_bs_fall  when v(bitstream)=dvdd_half fall=1 td={measure_start}
.meas tran t_p2_rise  when v(p2)=half             rise=1 td={measure_start}
.meas tran t_bc_rise  when v(bit_clk)=dvdd_half   rise=1 td={measure_start}
.meas tran t_p2_fall  when v(p2)=half             fall=1 td={measure_start}
.meas tran t_bc_fall  when v(bit_clk)=dvdd_half   fall=1 td={measure_start}
.meas tran delay_bs_rise param='t_bs_rise - t_d_rise'
.meas tran delay_bs_fall param='t_bs_fall - t_d_fall'
.meas tran delay_bc_rise param='t_bc_rise - t_p2_rise'
.meas tran delay_bc_fall param='t_bc_fall - t_p2_fall'
.meas tran down_delay_ns param='1e9*max(max(delay_bs_rise, delay_bs_fall), max(delay_bc_rise, delay_bc_fall))'

* bitstream edges either side of a bit_clk rising edge, the bitstream toggling every period
.meas tran t_bs_before when v(bitstream)=dvdd_half cross=1 td={measure_start}
.meas tran t_bs_after  when v(bitstream)=dvdd_half cross=2 td={measure_start}
.meas tran setup_ns param='1e9*(t_bc_rise - t_bs_before)'
.meas tran hold_ns  param='1e9*(t_bs_after - t_bc_rise)'

* clocked supply current over two whole periods, both supplies
.meas tran i_av_run avg i(vavdd) from={measure_start} to={measure_start + 2*period}
.meas tran i_dv_run avg i(vdvdd) from={measure_start} to={measure_start + 2*period}
.meas tran levelshift_current_ua param='-1e6*(i_av_run + i_dv_run)'
.meas tran levelshift_power_uw   param='-1e6*(vdd*i_av_run + dvdd*i_dv_run)'

.end
