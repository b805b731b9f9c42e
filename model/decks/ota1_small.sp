ota1 gain, unity-gain frequency and noise in its integrating phase
* ------------------------------------------------------------------------------
* ota1_small.sp  ota1 small-signal figures on the first integrator
* ------------------------------------------------------------------------------
.include ../../circuits/bias.spice
.include ../../circuits/ota1.spice
.include ../../circuits/ota2.spice
.include ../../circuits/switches.spice
.include ../../circuits/integrator1_leaf.spice
.include ../../circuits/integrator2_leaf.spice

* The first integrator is held in phase 2 with d high, trim code 16 and chop
* low, and loaded by the second integrator in the same phase. The differential
* loop is opened at otap/otan and outp/outn by a probe that is a short at DC.

* ---------------------------------------------------------------- supplies
vavdd  avdd  0 {vdd}
vdut   avdd1 0 {vdd}
vrefp_src vrefp_s 0 2.0
vrefn_src vrefn_s 0 1.0
vcm_src   vcm_s   0 1.5
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10
* With no AC value on the noise input source the operating point of .noise
* did not converge.
vin_src in_s 0 dc 1.5 ac 0
rinp in_s inp 600
rinn in_s inn 600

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
+ coutp coutn sense sense sump sumn integrator1_leaf

vxp coutp outp dc 0 ac 0
vxn coutn outn dc 0 ac 0
ixp 0 coutp dc 0 ac 0
ixn 0 coutn dc 0 ac 0

* The clocked CMFB settles where its sampling capacitors carry vcm - vbn,
* so the servo holds exactly that at DC and is open above a few hertz.
esrv srv 0 value={v(i1p) - 1.5 + (v(outp) + v(outn))/2}
lsrv srv sense 1G

* DC paths that the static clocks leave open, a short at DC and open above 10 Hz
lfbp outp sump 1G
lfbn outn sumn 1G

* second integrator as the load, its input switches open in phase 2
xint2 avdd 0 outp outn vrefp vrefn vcm x2p x2n
+ p1 p1b p1 p1b p2 p2b p2 p2b d db i2n i2p
+ x2p x2n cm2 cm2 sum2p sum2n integrator2_leaf
e2srv srv2 0 value={v(i2p) - 1.5 + (v(x2p) + v(x2n))/2}
l2srv srv2 cm2 1G
l2fbp x2p sum2p 1G
l2fbn x2n sum2n 1G

* differential voltage across both integration capacitors, outp - sump - (outn - sumn)
ecap  cap_p 0     outp sump 1
ecapd cap_d cap_p sumn outn 1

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
wrdata ota1_ac.txt gain_re gain_im loop_re loop_im

* noise across the integration capacitors, every analysis source at zero
alter ixp acmag=0
alter ixn acmag=0
noise v(cap_d) vin_src dec 20 1k 10g
setplot previous
wrdata ota1_noise.txt onoise_spectrum

* every device's share at one frequency a decade, searched for a negative or nan
noise v(cap_d) vin_src dec 1 1k 1g 1
setplot previous
wrdata ota1_noise_shares.txt all
.endc
.end
