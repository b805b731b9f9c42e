ota2 loop gain in its integrating and holding phase networks
* ------------------------------------------------------------------------------
* ota2_loop.sp  ota2 margins and gain on its real loads
* ------------------------------------------------------------------------------
.include ../circuits/bias.spice
.include ../circuits/ota1.spice
.include ../circuits/ota2.spice
.include ../circuits/switches.spice
.include ../circuits/comparator.spice
.include ../circuits/integrator2_leaf.spice

* Copy a holds the phase 1 network and copy b the phase 2 network, each with
* its own bias, so both are measured in the same two AC runs. The loops are
* broken by Tian's method (Tian et al., Striving for Small-Signal Stability,
* IEEE Circuits and Devices Magazine, 2001): the differential probes sit
* between otap/otan and outp/outn of the leaf and the common-mode probe
* between cmsense and cmgate.

* ---------------------------------------------------------------- supplies
vavdd  avdd  0 {vdd}
vdut_a avdd_a 0 {vdd}
vdut_b avdd_b 0 {vdd}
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
* d high
vd     d     0 {vdd}
vdb    db    0 0

* ---------------------------------------------------------------- DC paths
* Static phases leave inner nodes of the leaves without a DC path (the NOR
* stack nodes in phase 1, the trim middle nodes and the sampling bottom plates
* in phase 2), and no port reaches them. 10 Gohm on every node, as in the
* integrator benches, solves the operating point and is open at the loop
* crossovers.
.option rshunt=1e10

* ---------------------------------------------------------------- static phases
* copy a in phase 1, the delayed phases equal to the plain ones
vp1a   p1a_s   0 {vdd}
vp1ba  p1ba_s  0 0
vp2a   p2a_s   0 0
vp2ba  p2ba_s  0 {vdd}
rp1a   p1a_s   p1a   50
rp1ba  p1ba_s  p1ba  50
rp2a   p2a_s   p2a   50
rp2ba  p2ba_s  p2ba  50

* copy b in phase 2
vp1b   p1b_s   0 0
vp1bb  p1bb_s  0 {vdd}
vp2b   p2b_s   0 {vdd}
vp2bb  p2bb_s  0 0
rp1b   p1b_s   p1b   50
rp1bb  p1bb_s  p1bb  50
rp2b   p2b_s   p2b   50
rp2bb  p2bb_s  p2bb  50

* ---------------------------------------------------------------- copy a, phase 1
xbias_a avdd 0 i1n_a i1p_a i2n_a i2p_a bias

xint2_a avdd_a 0 x1p x1n vrefp vrefn vcm outp_a outn_a
+ p1a p1ba p1a p1ba p2a p2ba p2a p2ba d db i2n_a i2p_a
+ coutp_a coutn_a sense_a gate_a sump_a sumn_a integrator2_leaf

* loop-break probes
vxp_a coutp_a outp_a dc 0 ac 0
vxn_a coutn_a outn_a dc 0 ac 0
ixp_a 0 coutp_a dc 0 ac 0
ixn_a 0 coutn_a dc 0 ac 0
vxc_a sense_a gate_a dc 0 ac 0
ixc_a 0 sense_a dc 0 ac 0

* The clocked CMFB settles where its sampling capacitors carry vcm - vbn,
* so the servo holds exactly that at DC and is open above a few hertz.
esrv_a srv_a 0 value={v(i2p_a) - 1.5 + (v(outp_a) + v(outn_a))/2}
lsrv_a srv_a gate_a 1G

* DC paths that the static clocks leave open, a short at DC and open above 10 Hz
lfbp_a outp_a sump_a 1G
lfbn_a outn_a sumn_a 1G

* comparator and wiring, estimated
xcmp_a avdd 0 outp_a outn_a p1a p1ba p2a p2ba cd_a cdb_a comparator
cwp_a outp_a 0 0.05p
cwn_a outn_a 0 0.05p

* ota1 as the load of the first bias pair, in unity gain
xl1_a avdd 0 l1a_a l1b_a l1b_a l1a_a l1g_a i1n_a i1p_a ota1_core
el1_a l1s_a 0 value={v(i1p_a) - 1.5 + (v(l1a_a) + v(l1b_a))/2}
ll1_a l1s_a l1g_a 1G

* ---------------------------------------------------------------- copy b, phase 2
xbias_b avdd 0 i1n_b i1p_b i2n_b i2p_b bias

xint2_b avdd_b 0 x1p x1n vrefp vrefn vcm outp_b outn_b
+ p1b p1bb p1b p1bb p2b p2bb p2b p2bb d db i2n_b i2p_b
+ coutp_b coutn_b sense_b gate_b sump_b sumn_b integrator2_leaf

vxp_b coutp_b outp_b dc 0 ac 0
vxn_b coutn_b outn_b dc 0 ac 0
ixp_b 0 coutp_b dc 0 ac 0
ixn_b 0 coutn_b dc 0 ac 0
vxc_b sense_b gate_b dc 0 ac 0
ixc_b 0 sense_b dc 0 ac 0

esrv_b srv_b 0 value={v(i2p_b) - 1.5 + (v(outp_b) + v(outn_b))/2}
lsrv_b srv_b gate_b 1G

lfbp_b outp_b sump_b 1G
lfbn_b outn_b sumn_b 1G

xcmp_b avdd 0 outp_b outn_b p1b p1bb p2b p2bb cd_b cdb_b comparator
cwp_b outp_b 0 0.05p
cwn_b outn_b 0 0.05p

xl1_b avdd 0 l1a_b l1b_b l1b_b l1a_b l1g_b i1n_b i1p_b ota1_core
el1_b l1s_b 0 value={v(i1p_b) - 1.5 + (v(l1a_b) + v(l1b_b))/2}
ll1_b l1s_b l1g_b 1G

* ---------------------------------------------------------------- analysis
.control
op
set opplot = $curplot
let iota = -i(vdut_b)
let cmfb_b = v(gate_b)
let ocm_a = (v(outp_a) + v(outn_a))/2
let ocm_b = (v(outp_b) + v(outn_b))/2
let vod_a = v(outp_a) - v(outn_a)
let vod_b = v(outp_b) - v(outn_b)
let vlo_a = ocm_a - abs(vod_a)/2
let vlo_b = ocm_b - abs(vod_b)/2
let vhi_a = ocm_a + abs(vod_a)/2
let vhi_b = ocm_b + abs(vod_b)/2
let vomin = (vlo_a + vlo_b - abs(vlo_a - vlo_b))/2
let vomax = (vhi_a + vhi_b + abs(vhi_a - vhi_b))/2

* run 1, voltage injection
alter vxp_a acmag=1
alter vxn_a acmag=-1
alter vxc_a acmag=1
alter vxp_b acmag=1
alter vxn_b acmag=-1
alter vxc_b acmag=1
ac dec 20 1 10g
let vd_a = (v(coutp_a) - v(coutn_a))/2
let id_a = (i(vxp_a) - i(vxn_a))/2
let vc_a = v(sense_a)
let ic_a = i(vxc_a)
let vd_b = (v(coutp_b) - v(coutn_b))/2
let id_b = (i(vxp_b) - i(vxn_b))/2
let vc_b = v(sense_b)
let ic_b = i(vxc_b)
let ain_a = v(sumn_a) - v(sump_a)
let ain_b = v(sumn_b) - v(sump_b)
let gain_a = 2*vd_a/ain_a
let gain_b = 2*vd_b/ain_b
set run1 = $curplot

* run 2, current injection
alter vxp_a acmag=0
alter vxn_a acmag=0
alter vxc_a acmag=0
alter vxp_b acmag=0
alter vxn_b acmag=0
alter vxc_b acmag=0
alter ixp_a acmag=1
alter ixn_a acmag=-1
alter ixc_a acmag=1
alter ixp_b acmag=1
alter ixn_b acmag=-1
alter ixc_b acmag=1
ac dec 20 1 10g
let vd2_a = (v(coutp_a) - v(coutn_a))/2
let id2_a = (i(vxp_a) - i(vxn_a))/2
let vc2_a = v(sense_a)
let ic2_a = i(vxc_a)
let vd2_b = (v(coutp_b) - v(coutn_b))/2
let id2_b = (i(vxp_b) - i(vxn_b))/2
let vc2_b = v(sense_b)
let ic2_b = i(vxc_b)

* Tian's combination
let td_a = -1/(1 - 1/(2*({$run1}.id_a*vd2_a - {$run1}.vd_a*id2_a) + {$run1}.vd_a + id2_a))
let td_b = -1/(1 - 1/(2*({$run1}.id_b*vd2_b - {$run1}.vd_b*id2_b) + {$run1}.vd_b + id2_b))
let tc_a = -1/(1 - 1/(2*({$run1}.ic_a*vc2_a - {$run1}.vc_a*ic2_a) + {$run1}.vc_a + ic2_a))
let tc_b = -1/(1 - 1/(2*({$run1}.ic_b*vc2_b - {$run1}.vc_b*ic2_b) + {$run1}.vc_b + ic2_b))
let tdm_a = db(td_a)
let tdm_b = db(td_b)
let tcm_a = db(tc_a)
let tcm_b = db(tc_b)
let tdp_a = 180/pi*ph(td_a)
let tdp_b = 180/pi*ph(td_b)
let tcp_a = 180/pi*ph(tc_a)
let tcp_b = 180/pi*ph(tc_b)
let gdb_a = db({$run1}.gain_a)
let gdb_b = db({$run1}.gain_b)

* With every leaf extracted, the phase 1 loop gain dips through 0 dB near
* 7 Hz at the slow, cold and fast corners, far below the DC paths' corner,
* so crossovers are searched from 1 kHz up, as in ota1_loop.
meas ac fc_phi1 when tdm_a=0 fall=1 from=1k
meas ac fc_phi2 when tdm_b=0 fall=1 from=1k
meas ac fcm_phi1 when tcm_a=0 fall=1 from=1k
meas ac fcm_phi2 when tcm_b=0 fall=1 from=1k
meas ac ph_phi1 find tdp_a when tdm_a=0 fall=1 from=1k
meas ac ph_phi2 find tdp_b when tdm_b=0 fall=1 from=1k
meas ac phc_phi1 find tcp_a when tcm_a=0 fall=1 from=1k
meas ac phc_phi2 find tcp_b when tcm_b=0 fall=1 from=1k
meas ac g_phi1 find gdb_a at=10
meas ac g_phi2 find gdb_b at=10

let pm1 = 180 + ph_phi1
let pm2 = 180 + ph_phi2
let cpm1 = 180 + phc_phi1
let cpm2 = 180 + phc_phi2

* A margin above 180 deg is a phase past -180 deg, so it is reported as negative.
if pm1 > 180
  let pm1 = pm1 - 360
end
if pm2 > 180
  let pm2 = pm2 - 360
end
if cpm1 > 180
  let cpm1 = cpm1 - 360
end
if cpm2 > 180
  let cpm2 = cpm2 - 360
end
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let cpm = cpm1
if cpm2 < cpm1
  let cpm = cpm2
end
let gdc = g_phi1
if g_phi2 < g_phi1
  let gdc = g_phi2
end
echo "dc_gain_db = $&gdc"
echo "phase_margin_deg = $&pm"
echo "cm_phase_margin_deg = $&cpm"
echo "pm_phi1_deg = $&pm1"
echo "pm_phi2_deg = $&pm2"
echo "cm_pm_phi1_deg = $&cpm1"
echo "cm_pm_phi2_deg = $&cpm2"
let fc1 = fc_phi1/1e6
let fc2 = fc_phi2/1e6
let iota_ua = {$opplot}.iota*1e6
let cmfb_v = {$opplot}.cmfb_b
let ocm_v = {$opplot}.ocm_b
echo "crossover_phi1_mhz = $&fc1"
echo "crossover_phi2_mhz = $&fc2"
echo "supply_current_ua = $&iota_ua"
echo "cmfb_node_v = $&cmfb_v"
echo "output_cm_v = $&ocm_v"

* operating point of both copies
let ocm1 = {$opplot}.ocm_a
let ocm2 = {$opplot}.ocm_b
let vod1 = {$opplot}.vod_a*1e3
let vod2 = {$opplot}.vod_b*1e3
let vomin_v = {$opplot}.vomin
let vomax_v = {$opplot}.vomax
echo "output_cm_phi1_v = $&ocm1"
echo "output_cm_phi2_v = $&ocm2"
echo "output_diff_phi1_mv = $&vod1"
echo "output_diff_phi2_mv = $&vod2"
echo "output_min_v = $&vomin_v"
echo "output_max_v = $&vomax_v"
.endc
.end
