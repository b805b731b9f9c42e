comparator_decide
* ------------------------------------------------------------------------------
* comparator_decide.sp  1 mV decision time and comparator supply current
* ------------------------------------------------------------------------------

.param period = 81.3802083n
.param delay  = 5n
.param half   = {vdd/2}
.param vcm    = 1.5
.param small  = 1m
.param large  = 0.5

* input steps are placed in the middle of phase 2
.param step0  = {delay + 0.75*period}
.param step1  = {step0 + period}
.param step2  = {step0 + 2*period}
.param step3  = {step0 + 3*period}

* ------------------------------------------------------------------------------
* supplies and clock
* ------------------------------------------------------------------------------

vavdd  avdd  0 {vdd}
vcmpdd cmpdd 0 {vdd}
vavss  avss  0 0

vclk clksrc 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rclk clksrc clk 50

xclock avdd avss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* switch gate loads on the clock lines, estimated
cp1   p1   0 0.3p
cp1b  p1b  0 0.3p
cp1d  p1d  0 0.3p
cp1db p1db 0 0.3p
cp2   p2   0 0.3p
cp2b  p2b  0 0.3p
cp2d  p2d  0 0.3p
cp2db p2db 0 0.3p

* ------------------------------------------------------------------------------
* input sequence
* ------------------------------------------------------------------------------

* Each 1 mV decision follows a large decision of the other sign, so both
* outputs must flip. Memory that favours the last decision shows up as extra
* delay, and above 1 mV as a decision error.
vinp inpsrc 0 pwl(0 {vcm + large/2}
+ {step1} {vcm + large/2} {step1 + 1n} {vcm - small/2}
+ {step2} {vcm - small/2} {step2 + 1n} {vcm - large/2}
+ {step3} {vcm - large/2} {step3 + 1n} {vcm + small/2})
vinn innsrc 0 pwl(0 {vcm - large/2}
+ {step1} {vcm - large/2} {step1 + 1n} {vcm + small/2}
+ {step2} {vcm + small/2} {step2 + 1n} {vcm + large/2}
+ {step3} {vcm + large/2} {step3 + 1n} {vcm - small/2})
rinp inpsrc inp 600
rinn innsrc inn 600

* integrating capacitor of the second integrator seen at each input, estimated
cinp inp 0 0.5p
cinn inn 0 0.5p

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

xdut cmpdd avss inp inn p1 p1b p2 p2b d db comparator

* DAC switch gate loads, estimated
cd  d  0 100f
cdb db 0 100f

.tran 0.2n {delay + 5.2*period}

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* -1 mV after a large positive decision, d falls
.meas tran t_eval_neg when v(p1)=half rise=1 td={step1}
.meas tran t_d_neg    when v(d)=half  fall=1 td={step1}
.meas tran t_db_neg   when v(db)=half rise=1 td={step1}
.meas tran decide_neg param='min(t_d_neg, t_db_neg) - t_eval_neg'

* +1 mV after a large negative decision, d rises
.meas tran t_eval_pos when v(p1)=half rise=1 td={step3}
.meas tran t_d_pos    when v(d)=half  rise=1 td={step3}
.meas tran t_db_pos   when v(db)=half fall=1 td={step3}
.meas tran decide_pos param='min(t_d_pos, t_db_pos) - t_eval_pos'

.meas tran decide_time_ns param='1e9*max(decide_neg, decide_pos)'

* largest disturbance of the differential input around the +1 mV decision
.meas tran kick_max max par('v(inp) - v(inn)') from={step3 + 10n} to={step3 + period - 10n}
.meas tran kick_min min par('v(inp) - v(inn)') from={step3 + 10n} to={step3 + period - 10n}
.meas tran kickback_mv param='1e3*max(kick_max - small, small - kick_min)'

* outputs sampled as the next clock rises, the end of the phase 2 that follows each decision
.meas tran d_large_pos find v(d) at={delay + 2*period}
.meas tran d_small_neg find v(d) at={delay + 3*period}
.meas tran d_large_neg find v(d) at={delay + 4*period}
.meas tran d_small_pos find v(d) at={delay + 5*period}
.meas tran decide_errors param='(d_large_pos < half) + (d_small_neg > half) + (d_large_neg > half) + (d_small_pos < half)'

* comparator supply over four whole periods
.meas tran i_cmpdd avg i(vcmpdd) from={delay + period} to={delay + 5*period}
.meas tran comparator_current_ua param='-1e6*i_cmpdd'

.end
