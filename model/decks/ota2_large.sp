ota2 swing and slew rate in its integrating phase
* ------------------------------------------------------------------------------
* ota2_large.sp  ota2 large-signal figures on the second integrator
* ------------------------------------------------------------------------------
.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/switches.spice
.include ../../circuits/comparator.spice
.include ../../circuits/integrator2_leaf.spice

* The second integrator is held in phase 2 with d high and loaded by the
* comparator. Resistors from the outputs to the summing nodes set a DC gain
* of 10 per side for the swing sweep. They are open for the slewing steps,
* where the capacitors carry the signal. The input switches are open in
* phase 2, so the steps come from the reference capacitors alone.

.param step_ref = 1.0
.param t_up     = 5n
.param t_down   = 45n

* ---------------------------------------------------------------- supplies
vavdd  avdd  0 {vdd}
vdut   avdd2 0 {vdd}
* The references start swapped and cross in 1 ns, twice.
vrefp_src vrefp_s 0 pwl(0 {1.5 - step_ref} {t_up} {1.5 - step_ref} {t_up + 1n} {1.5 + step_ref}
+ {t_down} {1.5 + step_ref} {t_down + 1n} {1.5 - step_ref})
vrefn_src vrefn_s 0 pwl(0 {1.5 + step_ref} {t_up} {1.5 + step_ref} {t_up + 1n} {1.5 - step_ref}
+ {t_down} {1.5 - step_ref} {t_down + 1n} {1.5 + step_ref})
vcm_src   vcm_s   0 1.5
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10

* first integrator outputs at rest
vx1_src x1_s 0 1.5
rx1p x1_s x1p 600
rx1n x1_s x1n 600

* ---------------------------------------------------------------- static controls
vd     d     0 {vdd}
vdb    db    0 0

* Static phases leave inner nodes without a DC path, as in the loop benches.
.option rshunt=1e10

* ---------------------------------------------------------------- phase 2
vp1   p1_s   0 0
vp1b  p1b_s  0 {vdd}
vp2   p2_s   0 {vdd}
vp2b  p2b_s  0 0
rp1   p1_s   p1   50
rp1b  p1b_s  p1b  50
rp2   p2_s   p2   50
rp2b  p2b_s  p2b  50

* ---------------------------------------------------------------- second integrator
xbias avdd 0 i1n i1p i2n i2p bias

xint2 avdd2 0 x1p x1n vrefp vrefn vcm outp outn
+ p1 p1b p1 p1b p2 p2b p2 p2b d db i2n i2p
+ outp outn sense sense sump sumn integrator2_leaf

* The clocked CMFB settles where its sampling capacitors carry vcm - vbn,
* so the servo holds exactly that at DC and is open above a few hertz.
esrv srv 0 value={v(i2p) - 1.5 + (v(outp) + v(outn))/2}
lsrv srv sense 1G

* DC gain of 10 per side around the OTA, from a drive of +-sweep/2
vsweep sweep 0 0
edrvp drvp vcm_s sweep 0 0.5
edrvn drvn vcm_s sweep 0 -0.5
rdrvp drvp sump 10meg
rdrvn drvn sumn 10meg
rfbp  outp sump 100meg
rfbn  outn sumn 100meg

* comparator and wiring, estimated
xcmp avdd 0 outp outn p1 p1b p2 p2b cd cdb comparator
cwp outp 0 0.05p
cwn outn 0 0.05p

* ota1 as the load of the first bias pair, in unity gain
xl1 avdd 0 l1a l1b l1b l1a l1g i1n i1p ota1_core
el1 l1s 0 value={v(i1p) - 1.5 + (v(l1a) + v(l1b))/2}
rl1 l1s l1g 1

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* swing, from a DC sweep of the drive
dc vsweep -0.45 0.45 0.005
let output = v(outp) - v(outn)
wrdata ota2_swing.txt output

* slewing, a step up and back with the drive at 0
tran 20p 85n 0 50p
let output = v(outp) - v(outn)
wrdata ota2_slew.txt output
.endc
.end
