comparator decision on the drawn comparator alone
* ------------------------------------------------------------------------------
* comparator_decide_leaf.sp  1 mV decision time of the drawn comparator alone
* ------------------------------------------------------------------------------
.include ../circuits/switches.spice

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
* supplies
* ------------------------------------------------------------------------------

vavdd  avdd  0 {vdd}
vcmpdd cmpdd 0 {vdd}
vavss  avss  0 0
vdvdd  dvdd  0 {dvdd}

* ------------------------------------------------------------------------------
* phases
* ------------------------------------------------------------------------------

* Ideal phases with the timing of the clock generator at typical, measured
* from its own run in the comparator_decide bench (0.3 pF on every line):
* the falling phase crosses half supply 0.95 ns after the clock edge and its
* complement 0.04 ns later, the rising phase 3.61 ns after the edge and its
* complement 0.2 ns later. Every edge ramps from rail to rail in 0.8 ns
* (0.64 ns from 10 to 90 %), against 0.56 to 0.64 ns at typical, 0.45 to
* 0.5 ns at fast and 0.82 to 0.9 ns at slow from the clock generator.
.param edge   = 0.8n
.param lead   = 0.95n
.param lag    = 3.61n
.param leadb  = 0.04n
.param lagb   = 0.2n
.param hold   = {period/2 + lead - lag - edge}
.param gap    = {period/2 + lag - lead - edge}

vp1  p1  0 pulse(0     {vdd} {delay + lag - edge/2}                       {edge} {edge} {hold} {period})
vp1b p1b 0 pulse({vdd} 0     {delay + lag + lagb - edge/2}                {edge} {edge} {hold + leadb - lagb} {period})
vp2  p2  0 pulse({vdd} 0     {delay + lead - edge/2}                      {edge} {edge} {gap} {period})
vp2b p2b 0 pulse(0     {vdd} {delay + lead + leadb - edge/2}              {edge} {edge} {gap + lagb - leadb} {period})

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

* integrating capacitor of the second integrator seen at each input, and
* the modulator's wire estimate for x2p and x2n
cinp inp 0 0.5p
cinn inn 0 0.5p
cwinp inp 0 20f
cwinn inn 0 20f

* ------------------------------------------------------------------------------
* device under test
* ------------------------------------------------------------------------------

xdut cmpdd avss inp inn p1 p1b p2 p2b d db comparator

* ------------------------------------------------------------------------------
* loads on d and db
* ------------------------------------------------------------------------------

* In the modulator d and db drive the reference steering gates of both
* integrators and d the bitstream down-shifter, over the modulator's 40 fF
* wire estimate each. The steering outputs carry 60 fF of switch gates.
xgd1  p2b db ptd1  avdd avss nor2_hv
xgdb1 p2b d  ptdb1 avdd avss nor2_hv
xgd2  p2b db ptd2  avdd avss nor2_hv
xgdb2 p2b d  ptdb2 avdd avss nor2_hv
cptd1  ptd1  0 60f
cptdb1 ptdb1 0 60f
cptd2  ptd2  0 60f
cptdb2 ptdb2 0 60f
* transistors of the down-shifter ahead of its kit buffer
xlsan lsb d   avss avss sg13_hv_nmos w=0.5u l=0.45u
xlsap lsb d   avdd avdd sg13_hv_pmos w=1u   l=0.4u
xlsdn lsm lsb avss avss sg13_hv_nmos w=0.5u l=0.45u
xlsdp lsm lsb dvdd dvdd sg13_hv_pmos w=2u   l=0.4u
cwd  d  0 40f
cwdb db 0 40f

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

* outputs sampled at the clock edge that ends the phase 2 after each decision
.meas tran d_large_pos find v(d) at={delay + 2*period}
.meas tran d_small_neg find v(d) at={delay + 3*period}
.meas tran d_large_neg find v(d) at={delay + 4*period}
.meas tran d_small_pos find v(d) at={delay + 5*period}
.meas tran decide_errors param='(d_large_pos < half) + (d_small_neg > half) + (d_large_neg > half) + (d_small_pos < half)'

* comparator supply over four whole periods
.meas tran i_cmpdd avg i(vcmpdd) from={delay + period} to={delay + 5*period}
.meas tran comparator_current_ua param='-1e6*i_cmpdd'

.end
