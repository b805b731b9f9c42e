clockgen_timing
* ------------------------------------------------------------------------------
* clockgen_timing.sp  clock phase gaps and windows on the real leaves
* ------------------------------------------------------------------------------
.include ../circuits/integrator1_leaf.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2_leaf.spice
.include ../circuits/integrator2.spice

* Integrating and switched-capacitor nodes have no DC path, so the operating
* point needs a shunt on every node, as in the integrator benches.
.option rshunt=1e10

* KLU solves the sparse matrix of the extracted leaf faster than the default
* solver, and changes no tolerance.
.option klu

* The first 12 cycles let the common-mode loops of both integrators settle.
* Measured after one cycle, the gaps read up to 0.06 ns short at typical.
.param period = 81.3802083n
.param delay  = 5n
.param cycles = 12
.param half   = {vdd/2}
.param low    = {0.1*vdd}
.param high   = {0.9*vdd}
.param start  = {delay + cycles*period}

* ------------------------------------------------------------------------------
* supplies, references and inputs
* ------------------------------------------------------------------------------

* The clock generator has a supply of its own, so that clock_current_ua holds
* the phase drivers and the line loads they charge, and no other block.
vavdd  avdd  0 {vdd}
vclkdd clkdd 0 {vdd}
vdvdd  dvdd  0 {dvdd}

vrefp_src vrefp_s 0 2.0
vrefn_src vrefn_s 0 1.0
vcm_src   vcm_s   0 1.5
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10
cdrefp vrefp 0 1n
cdrefn vrefn 0 1n
cdcm   vcm   0 1n

* 0 Vref differential through 600 ohm per side
vinp_src inp_s 0 1.5
vinn_src inn_s 0 1.5
rinp inp_s inp 600
rinn inn_s inn 600

vclk clk_s 0 pulse(0 {vdd} {delay} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50

* trim code 16 and chop low, on the logic supply
vtrim4 trim4 0 {dvdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vchop  chop  0 0

* ------------------------------------------------------------------------------
* modulator blocks, connected as in circuits/modulator.spice
* ------------------------------------------------------------------------------

* Every block that modulator.spice hangs on the phases is here with the same
* nets, and the loop is closed, so the phases carry every gate and wire that
* they carry in the modulator. tests/test_clockgen_loads.py holds the two
* netlists equal.
xbias  avdd 0 ib1n ib1p ib2n ib2p bias
xclock clkdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

xint1 avdd 0 inp inn vrefp vrefn vcm x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ch chb ib1n ib1p integrator1
xint2 avdd 0 x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ ib2n ib2p integrator2

xcomp avdd 0 x2p x2n p1 p1b p2 p2b d db comparator

xshift avdd 0 dvdd 0 d p2 bitstream bit_clk trim4 trim3 trim2 trim1 trim0 chop
+ t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ch chb levelshift

* estimated wire loads of modulator.spice
cwx2p  x2p  0 20f
cwx2n  x2n  0 20f
cwd    d    0 40f
cwdb   db   0 40f
cwp1   p1   0 60f
cwp1b  p1b  0 60f
cwp1d  p1d  0 60f
cwp1db p1db 0 60f
cwp2   p2   0 60f
cwp2b  p2b  0 60f
cwp2d  p2d  0 60f
cwp2db p2db 0 60f

* output loads of the logic that follows
cbit  bitstream 0 20f
cbclk bit_clk   0 20f

.ic v(x1p)=1.5 v(x1n)=1.5 v(xint1.sump)=1.5 v(xint1.sumn)=1.5
.ic v(x2p)=1.5 v(x2n)=1.5 v(xint2.sump)=1.5 v(xint2.sumn)=1.5

.tran 0.2n {start + 1.2*period}
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(vclkdd)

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

* clock generator supply current over one whole period, loads included
.meas tran i_clkdd avg i(vclkdd) from={start} to={start + period}
.meas tran clock_current_ua param='-1e6*i_clkdd'

.end
