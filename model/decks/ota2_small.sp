ota2 gain and unity-gain frequency in its integrating phase
* ------------------------------------------------------------------------------
* ota2_small.sp  ota2 small-signal figures on the second integrator
* ------------------------------------------------------------------------------
.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/switches.spice
.include ../../circuits/comparator.spice
.include ../../circuits/integrator2_leaf.spice

* The second integrator is held in phase 2 with d high and loaded by the
* comparator. The differential loop is opened at otap/otan and outp/outn by
* a probe that is a short at DC.

* ---------------------------------------------------------------- supplies
vavdd  avdd  0 {vdd}
vdut   avdd2 0 {vdd}
vrefp_src vrefp_s 0 2.0
vrefn_src vrefn_s 0 1.0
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
+ coutp coutn sense sense sump sumn integrator2_leaf

vxp coutp outp dc 0 ac 0
vxn coutn outn dc 0 ac 0
ixp 0 coutp dc 0 ac 0
ixn 0 coutn dc 0 ac 0

* The clocked CMFB settles where its sampling capacitors carry vcm - vbn,
* so the servo holds exactly that at DC and is open above a few hertz.
esrv srv 0 value={v(i2p) - 1.5 + (v(outp) + v(outn))/2}
lsrv srv sense 1G

* DC paths that the static clocks leave open, a short at DC and open above 10 Hz
lfbp outp sump 1G
lfbn outn sumn 1G

* comparator and wiring, estimated
xcmp avdd 0 outp outn p1 p1b p2 p2b cd cdb comparator
cwp outp 0 0.05p
cwn outn 0 0.05p

* ota1 as the load of the first bias pair, in unity gain
xl1 avdd 0 l1a l1b l1b l1a l1g i1n i1p ota1_core
el1 l1s 0 value={v(i1p) - 1.5 + (v(l1a) + v(l1b))/2}
ll1 l1s l1g 1G

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* run 1, voltage injection
alter vxp acmag=1
alter vxn acmag=-1
ac dec 20 10 10g
let vd = (v(coutp) - v(coutn))/2
let id = (i(vxp) - i(vxn))/2
let gain = (v(coutp) - v(coutn))/(v(sumn) - v(sump))
set run1 = $curplot

* run 2, current injection
alter vxp acmag=0
alter vxn acmag=0
alter ixp acmag=1
alter ixn acmag=-1
ac dec 20 10 10g
let vd2 = (v(coutp) - v(coutn))/2
let id2 = (i(vxp) - i(vxn))/2

* Tian's combination of both runs, the differential loop gain
let loop = -1/(1 - 1/(2*({$run1}.id*vd2 - {$run1}.vd*id2) + {$run1}.vd + id2))
let loop_re = real(loop)
let loop_im = imag(loop)
let gain_re = real({$run1}.gain)
let gain_im = imag({$run1}.gain)
wrdata ota2_ac.txt gain_re gain_im loop_re loop_im
.endc
.end
