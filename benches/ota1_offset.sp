ota1 input offset in the first integrator
* ------------------------------------------------------------------------------
* ota1_offset.sp  ota1 input offset, DC, in its integrating phase
* ------------------------------------------------------------------------------
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/switches.spice
.include ../circuits/integrator1_leaf.spice

* The leaf is held in phase 2 with trim code 16 and chop low, and each output
* is tied to the summing node it integrates onto, so ota1 holds its own input
* at its offset. The second integrator is left out because it loads the
* outputs with capacitors only.

* ---------------------------------------------------------------- supplies
vavdd avdd 0 {vdd}
vrefp_src vrefp_s 0 2.0
vrefn_src vrefn_s 0 1.0
vcm_src   vcm_s   0 1.5
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10
vin_src in_s 0 1.5
rinp in_s inp 600
rinn in_s inn 600

xbias avdd 0 ib1n ib1p ib2n ib2p bias

* ---------------------------------------------------------------- static controls
* d high, trim code 16, chop low
vd     d     0 {vdd}
vdb    db    0 0
vt4    t4    0 {vdd}
vt4b   t4b   0 0
vtlow  tlow  0 0
vtlowb tlowb 0 {vdd}
vchop  chop  0 0
vchopb chopb 0 {vdd}

* phase 2, the delayed phases equal to the plain ones
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0

* Static phases leave the trim middle nodes and the sampling bottom plates
* without a DC path, so every node gets 10 Gohm, as in ota1_loop.
.option rshunt=1e10

* ---------------------------------------------------------------- first integrator
xint1 avdd 0 inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1 p1b p2 p2b p2 p2b d db
+ t4 t4b tlow tlowb tlow tlowb tlow tlowb tlow tlowb
+ chop chopb ib1n ib1p
+ outp outn cm cm sump sumn integrator1_leaf

* DC feedback of each side onto its summing node
vfbp outp sump 0
vfbn outn sumn 0

* The clocked CMFB has no DC path with static phases. The servo holds its node
* where the sampling capacitors would leave it, vcm - vbn below the output
* common mode, as in ota1_loop.
esrv srv 0 value={v(ib1p) - 1.5 + (v(outp) + v(outn))/2}
lsrv srv cm 1G

* ---------------------------------------------------------------- measurement
* offset_mv is ota1's inp - inn (sumn - sump) at which its output balances,
* read within 1/A (0.02 %) in unity feedback.
.control
op
let offset_mv = 1e3*(v(sumn) - v(sump))
let output_cm_v = (v(outp) + v(outn))/2
let supply_current_ua = -1e6*i(vavdd)
echo "offset_mv = $&offset_mv"
echo "output_cm_v = $&output_cm_v"
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
