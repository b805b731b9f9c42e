bias start-up after the analog supply ramp
* ------------------------------------------------------------------------------
* bias_startup.sp  bias start-up time into both OTAs
* ------------------------------------------------------------------------------

.param ramp_us=1

* ---------------------------------------------------------------- supply ramp
vavdd avdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vcm_src vcm_s 0 pwl(0 0 {ramp_us*1u} 1.5)
rcm vcm_s vcm 10

* constants read back by the control section
vramp ramp_n 0 {ramp_us}
vfull full_n 0 {vdd}
rramp ramp_n 0 1meg
rfull full_n 0 1meg

* ---------------------------------------------------------------- bias and its loads
vbias_sup avdd_bias 0 pwl(0 0 {ramp_us*1u} {vdd})
xbias avdd_bias 0 b1n b1p b2n b2p bias
vm1n b1n o1n 0
vm1p b1p o1p 0
vm2n b2n o2n 0
vm2p b2p o2p 0

* Both OTAs hold phase 1 while the supply rises, inputs at vcm through 600 ohm.
rp1  avdd p1  50
rp1b p1b  0   50
rp2  p2   0   50
rp2b avdd p2b 50

xota1 avdd 0 a1p a1n y1p y1n vcm p1 p1b p2 p2b o1n o1p ota1
ra1p vcm a1p 600
ra1n vcm a1n 600
xcl1p y1p 0 cap_cmim w=25.77u l=25.77u
xcl1n y1n 0 cap_cmim w=25.77u l=25.77u

xota2 avdd 0 a2p a2n y2p y2n vcm p1 p1b p2 p2b o2n o2p ota2
ra2p vcm a2p 600
ra2n vcm a2n 600
xcl2p y2p 0 cap_cmim w=12.855u l=12.855u
xcl2n y2n 0 cap_cmim w=12.855u l=12.855u

.tran 10n {ramp_us*1u + 20u}

* ---------------------------------------------------------------- start time
.control
run
let ramp = v(ramp_n)[0]*1e-6
let full = v(full_n)[0]
let tstop = time[length(time) - 1]
let tfrom = tstop - 2e-6
let t90 = 0.9*ramp
let i1n = -i(vm1n)
let i1p = i(vm1p)
let i2n = -i(vm2n)
let i2p = i(vm2p)
meas tran f1n avg i1n from=$&tfrom to=$&tstop
meas tran f1p avg i1p from=$&tfrom to=$&tstop
meas tran f2n avg i2n from=$&tfrom to=$&tstop
meas tran f2p avg i2p from=$&tfrom to=$&tstop
let e1n = abs(i1n/f1n - 1)
let e1p = abs(i1p/f1p - 1)
let e2n = abs(i2n/f2n - 1)
let e2p = abs(i2p/f2p - 1)
meas tran s1n when e1n=0.02 cross=last
meas tran s1p when e1p=0.02 cross=last
meas tran s2n when e2n=0.02 cross=last
meas tran s2p when e2p=0.02 cross=last
let settle = s1n
if s1p > settle
  let settle = s1p
end
if s2n > settle
  let settle = s2n
end
if s2p > settle
  let settle = s2p
end
let start = (settle - t90)*1e6
if start < 0
  let start = 0
end

* A final value more than 20 % from its 10 uA design value fails outright.
let worst = abs(f1n/10e-6 - 1)
if abs(f1p/10e-6 - 1) > worst
  let worst = abs(f1p/10e-6 - 1)
end
if abs(f2n/10e-6 - 1) > worst
  let worst = abs(f2n/10e-6 - 1)
end
if abs(f2p/10e-6 - 1) > worst
  let worst = abs(f2p/10e-6 - 1)
end
if worst > 0.2
  let start = 1000
end

let ib1n_ua = f1n*1e6
let ib1p_ua = f1p*1e6
let ib2n_ua = f2n*1e6
let ib2p_ua = f2p*1e6
meas tran fbias avg i(vbias_sup) from=$&tfrom to=$&tstop
let bias_ua = -fbias*1e6
echo "start_time_us = $&start"
echo "ib1n_ua = $&ib1n_ua"
echo "ib1p_ua = $&ib1p_ua"
echo "ib2n_ua = $&ib2n_ua"
echo "ib2p_ua = $&ib2p_ua"
echo "bias_supply_ua = $&bias_ua"
.endc
.end
