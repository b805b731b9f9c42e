ota1 swing and slew rate in its integrating phase
* ------------------------------------------------------------------------------
* ota1_large.sp  ota1 large-signal figures on the first integrator
* ------------------------------------------------------------------------------
.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/switches.spice
.include ../../circuits/integrator1_leaf.spice
.include ../../circuits/integrator2_leaf.spice

* The first integrator is held in phase 2 with d high, trim code 16 and chop
* low, and loaded by the second integrator in the same phase. Resistors from
* the outputs to the summing nodes set a DC gain of 10 per side for the swing
* sweep. They are open for the slewing steps, where the capacitors carry the
* signal.

.param step_in  = 0.6
.param step_ref = 0.6
.param t_up     = 5n
.param t_down   = 45n

* ---------------------------------------------------------------- supplies
vavdd  avdd  0 {vdd}
vdut   avdd1 0 {vdd}
* The references and the inputs start swapped and cross in 1 ns, twice, so
* that both steps drive the summing nodes the same way.
vrefp_src vrefp_s 0 pwl(0 {1.5 - step_ref} {t_up} {1.5 - step_ref} {t_up + 1n} {1.5 + step_ref}
+ {t_down} {1.5 + step_ref} {t_down + 1n} {1.5 - step_ref})
vrefn_src vrefn_s 0 pwl(0 {1.5 + step_ref} {t_up} {1.5 + step_ref} {t_up + 1n} {1.5 - step_ref}
+ {t_down} {1.5 - step_ref} {t_down + 1n} {1.5 + step_ref})
vcm_src   vcm_s   0 1.5
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10
vinp_src inp_s 0 pwl(0 {1.5 + step_in} {t_up} {1.5 + step_in} {t_up + 1n} {1.5 - step_in}
+ {t_down} {1.5 - step_in} {t_down + 1n} {1.5 + step_in})
vinn_src inn_s 0 pwl(0 {1.5 - step_in} {t_up} {1.5 - step_in} {t_up + 1n} {1.5 + step_in}
+ {t_down} {1.5 + step_in} {t_down + 1n} {1.5 - step_in})
rinp inp_s inp 600
rinn inn_s inn 600

* ---------------------------------------------------------------- static controls
vd     d     0 {vdd}
vdb    db    0 0
vt4    t4    0 {vdd}
vt4b   t4b   0 0
vtlow  tlow  0 0
vtlowb tlowb 0 {vdd}
vchop  chop  0 0
vchopb chopb 0 {vdd}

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

* ---------------------------------------------------------------- first integrator
xbias avdd 0 i1n i1p i2n i2p bias

xint1 avdd1 0 inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1 p1b p2 p2b p2 p2b d db
+ t4 t4b tlow tlowb tlow tlowb tlow tlowb tlow tlowb
+ chop chopb i1n i1p
+ outp outn sense sense sump sumn integrator1_leaf

* The clocked CMFB settles where its sampling capacitors carry vcm - vbn,
* so the servo holds exactly that at DC and is open above a few hertz.
esrv srv 0 value={v(i1p) - 1.5 + (v(outp) + v(outn))/2}
lsrv srv sense 1G

* DC gain of 10 per side around the OTA, from a drive of +-sweep/2
vsweep sweep 0 0
edrvp drvp vcm_s sweep 0 0.5
edrvn drvn vcm_s sweep 0 -0.5
rdrvp drvp sump 10meg
rdrvn drvn sumn 10meg
rfbp  outp sump 100meg
rfbn  outn sumn 100meg

* Second integrator as the load, its input switches open in phase 2. Its
* loops are closed by 1 ohm, because with 1 GH there the transient stops at
* its first point with a timestep too small.
xint2 avdd 0 outp outn vrefp vrefn vcm x2p x2n
+ p1 p1b p1 p1b p2 p2b p2 p2b d db i2n i2p
+ x2p x2n cm2 cm2 sum2p sum2n integrator2_leaf
e2srv srv2 0 value={v(i2p) - 1.5 + (v(x2p) + v(x2n))/2}
r2srv srv2 cm2 1
r2fbp x2p sum2p 1
r2fbn x2n sum2n 1

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* swing, from a DC sweep of the drive
dc vsweep -0.45 0.45 0.005
let output = v(outp) - v(outn)
wrdata ota1_swing.txt output

* slewing, a step up and back with the drive at 0
tran 20p 85n 0 50p
let output = v(outp) - v(outn)
wrdata ota1_slew.txt output
.endc
.end
