bias start-up on the drawn bias alone
* ------------------------------------------------------------------------------
* bias_startup_leaf.sp  bias start-up into the OTAs' bias loads
* ------------------------------------------------------------------------------

* Each output drives the diode of its OTA and one device that carries the
* gate area of every other device on that line (ota1: 810 um of PMOS at 1 um
* and 570 um of NMOS at 2 um, ota2: 210 um and 150 um), its drain held at
* 1.5 V, so the bias charges the loads it has in the modulator.

.param ramp_us=1
.csparam ramp_us={ramp_us}

* ---------------------------------------------------------------- supplies
vavdd avdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vmid  mid  0 pwl(0 0 {ramp_us*1u} 1.5)
vbias_sup avdd_bias 0 pwl(0 0 {ramp_us*1u} {vdd})

* ---------------------------------------------------------------- bias and its loads
xbias avdd_bias 0 b1n b1p b2n b2p bias
vm1n b1n o1n 0
vm1p b1p o1p 0
vm2n b2n o2n 0
vm2p b2p o2p 0

xd1n o1n o1n avdd avdd sg13_hv_pmos w=10u  l=1u ng=1
xg1n mid o1n avdd avdd sg13_hv_pmos w=810u l=1u ng=81
xd1p o1p o1p 0    0    sg13_hv_nmos w=10u  l=2u ng=1
xg1p mid o1p 0    0    sg13_hv_nmos w=570u l=2u ng=57
xd2n o2n o2n avdd avdd sg13_hv_pmos w=10u  l=1u ng=1
xg2n mid o2n avdd avdd sg13_hv_pmos w=210u l=1u ng=21
xd2p o2p o2p 0    0    sg13_hv_nmos w=10u  l=2u ng=1
xg2p mid o2p 0    0    sg13_hv_nmos w=150u l=2u ng=15

.tran 10n {ramp_us*1u + 20u}

* ---------------------------------------------------------------- start time
* The start time runs from 90 % of the ramp to the last time that any output
* is more than 2 % from its final value.
.control
run
let tstop = time[length(time) - 1]
let tfrom = tstop - 2e-6
meas tran final1n avg i(vm1n) from=$&tfrom to=$&tstop
meas tran final1p avg i(vm1p) from=$&tfrom to=$&tstop
meas tran final2n avg i(vm2n) from=$&tfrom to=$&tstop
meas tran final2p avg i(vm2p) from=$&tfrom to=$&tstop
let a = abs(i(vm1n)/final1n - 1)
let b = abs(i(vm1p)/final1p - 1)
let c = abs(i(vm2n)/final2n - 1)
let d = abs(i(vm2p)/final2p - 1)
let ab = (a + b + abs(a - b))/2
let cd = (c + d + abs(c - d))/2
let spread = (ab + cd + abs(ab - cd))/2
meas tran settled when spread=0.02 cross=last
let start = settled*1e6 - 0.9*ramp_us
if start < 0
  let start = 0
end

* an output more than 20 % from its 10 uA design value fails outright
let ib1n_ua = -final1n*1e6
let ib1p_ua = final1p*1e6
let ib2n_ua = -final2n*1e6
let ib2p_ua = final2p*1e6
let a = abs(ib1n_ua/10 - 1)
let b = abs(ib1p_ua/10 - 1)
let c = abs(ib2n_ua/10 - 1)
let d = abs(ib2p_ua/10 - 1)
let ab = (a + b + abs(a - b))/2
let cd = (c + d + abs(c - d))/2
if (ab + cd + abs(ab - cd))/2 > 0.2
  let start = 1000
end
meas tran supply avg i(vbias_sup) from=$&tfrom to=$&tstop
let bias_ua = -supply*1e6
echo "start_time_us = $&start"
echo "ib1n_ua = $&ib1n_ua"
echo "ib1p_ua = $&ib1p_ua"
echo "ib2n_ua = $&ib2n_ua"
echo "ib2p_ua = $&ib2p_ua"
echo "bias_supply_ua = $&bias_ua"
.endc
.end
