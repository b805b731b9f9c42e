clockgen_timing on the clock generator alone
* ------------------------------------------------------------------------------
* clockgen_timing_leaf.sp  clock phase gaps and windows on the drawn leaf
* ------------------------------------------------------------------------------

* The leaf has no common-mode loop to settle, so three cycles are enough
* before the measured period.
.param period = 81.3802083n
.param delay  = 5n
.param cycles = 3
.param half   = {vdd/2}
.param low    = {0.1*vdd}
.param high   = {0.9*vdd}
.param start  = {delay + cycles*period}

* ------------------------------------------------------------------------------
* supply and clock
* ------------------------------------------------------------------------------

* The leaf's supply feeds nothing else, so clock_current_ua holds the phase
* drivers and the line loads they charge, as in the modulator bench.
vavdd avdd 0 {vdd}

vclk clk_s 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50

xclock avdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* ------------------------------------------------------------------------------
* phase line loads
* ------------------------------------------------------------------------------

* Gates and switches of integrator1 (extracted), integrator2, the comparator
* and the level shifter. Each value is the charge that the line drew on one
* edge in the full-circuit run of clockgen_timing.sp at typical, divided by
* the supply, less the 60 fF wire load below.
cgp1   p1   0 225f
cgp1b  p1b  0 10f
cgp1d  p1d  0 115f
cgp1db p1db 0 200f
cgp2   p2   0 155f
cgp2b  p2b  0 145f
cgp2d  p2d  0 100f
cgp2db p2db 0 175f

* estimated wire loads of modulator.spice
cwp1   p1   0 60f
cwp1b  p1b  0 60f
cwp1d  p1d  0 60f
cwp1db p1db 0 60f
cwp2   p2   0 60f
cwp2b  p2b  0 60f
cwp2d  p2d  0 60f
cwp2db p2db 0 60f

.tran 0.2n {start + 1.2*period}
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vavdd)

* ------------------------------------------------------------------------------
* measurements
* ------------------------------------------------------------------------------

* half-supply crossings in the period after start
.meas tran t_p1_rise   when v(p1)=half   rise=1 td={start}
.meas tran t_p1_fall   when v(p1)=half   fall=1 td={start}
.meas tran t_p1d_rise  when v(p1d)=half  rise=1 td={start}
.meas tran t_p1d_fall  when v(p1d)=half  fall=1 td={start}
.meas tran t_p1b_fall  when v(p1b)=half  fall=1 td={start}
.meas tran t_p1db_rise when v(p1db)=half rise=1 td={start}
.meas tran t_p2_rise   when v(p2)=half   rise=1 td={start}
.meas tran t_p2_fall   when v(p2)=half   fall=1 td={start + period/2}
.meas tran t_p2_fall0  when v(p2)=half   fall=1 td={start}
.meas tran t_p2d_rise  when v(p2d)=half  rise=1 td={start}
.meas tran t_p2d_fall  when v(p2d)=half  fall=1 td={start}
.meas tran t_p2b_fall  when v(p2b)=half  fall=1 td={start}
.meas tran t_p2db_rise when v(p2db)=half rise=1 td={start}

* non-overlap gaps, true and complement lines
.meas tran gap_12  param='t_p2_rise - t_p1d_fall'
.meas tran gap_21  param='t_p1_rise - t_p2d_fall'
.meas tran gap_12b param='t_p2b_fall - t_p1db_rise'
.meas tran gap_21b param='t_p1b_fall - t_p2db_rise'
.meas tran gap_min_ns param='1e9*min(min(gap_12, gap_21), min(gap_12b, gap_21b))'
.meas tran gap_max_ns param='1e9*max(max(gap_12, gap_21), max(gap_12b, gap_21b))'

* lag of each delayed phase behind its top-plate phase, falling edges
.meas tran lag_ns param='1e9*max(t_p1d_fall - t_p1_fall, t_p2d_fall - t_p2_fall0)'

* usable windows between the delayed rise and the top-plate fall
.meas tran window_p1_ns param='1e9*(t_p1_fall - t_p1d_rise)'
.meas tran window_p2_ns param='1e9*(t_p2_fall - t_p2d_rise)'

* worst 10 to 90 percent edge on any line
.meas tran r_p1   trig v(p1)   val=low rise=1 td={start} targ v(p1)   val=high rise=1 td={start}
.meas tran f_p1   trig v(p1)   val=high fall=1 td={start} targ v(p1)   val=low fall=1 td={start}
.meas tran r_p1b  trig v(p1b)  val=low rise=1 td={start} targ v(p1b)  val=high rise=1 td={start}
.meas tran f_p1b  trig v(p1b)  val=high fall=1 td={start} targ v(p1b)  val=low fall=1 td={start}
.meas tran r_p1d  trig v(p1d)  val=low rise=1 td={start} targ v(p1d)  val=high rise=1 td={start}
.meas tran f_p1d  trig v(p1d)  val=high fall=1 td={start} targ v(p1d)  val=low fall=1 td={start}
.meas tran r_p1db trig v(p1db) val=low rise=1 td={start} targ v(p1db) val=high rise=1 td={start}
.meas tran f_p1db trig v(p1db) val=high fall=1 td={start} targ v(p1db) val=low fall=1 td={start}
.meas tran r_p2   trig v(p2)   val=low rise=1 td={start} targ v(p2)   val=high rise=1 td={start}
.meas tran f_p2   trig v(p2)   val=high fall=1 td={start} targ v(p2)   val=low fall=1 td={start}
.meas tran r_p2b  trig v(p2b)  val=low rise=1 td={start} targ v(p2b)  val=high rise=1 td={start}
.meas tran f_p2b  trig v(p2b)  val=high fall=1 td={start} targ v(p2b)  val=low fall=1 td={start}
.meas tran r_p2d  trig v(p2d)  val=low rise=1 td={start} targ v(p2d)  val=high rise=1 td={start}
.meas tran f_p2d  trig v(p2d)  val=high fall=1 td={start} targ v(p2d)  val=low fall=1 td={start}
.meas tran r_p2db trig v(p2db) val=low rise=1 td={start} targ v(p2db) val=high rise=1 td={start}
.meas tran f_p2db trig v(p2db) val=high fall=1 td={start} targ v(p2db) val=low fall=1 td={start}
.meas tran edge_p1 param='max(max(max(r_p1, f_p1), max(r_p1b, f_p1b)), max(max(r_p1d, f_p1d), max(r_p1db, f_p1db)))'
.meas tran edge_p2 param='max(max(max(r_p2, f_p2), max(r_p2b, f_p2b)), max(max(r_p2d, f_p2d), max(r_p2db, f_p2db)))'
.meas tran edge_max_ns param='1e9*max(edge_p1, edge_p2)'

* supply current over one whole period, loads included
.meas tran i_avdd avg i(vavdd) from={start} to={start + period}
.meas tran clock_current_ua param='-1e6*i_avdd'

.end
