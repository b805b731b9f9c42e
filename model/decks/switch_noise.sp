sampling switch noise on the integrator capacitors
* ------------------------------------------------------------------------------
* switch_noise.sp  phase 1 sampling noise of the first integrator
* ------------------------------------------------------------------------------
.include ../../circuits/switches.spice

* Each capacitor is sampled as in phase 1, through a transmission gate from
* its source and an NMOS switch to vcm. cin and cref are the extracted values
* at trim code 16, set by the program that composes this deck.
.param cin  = 1p
.param cref = 1p

vavdd avdd 0 {vdd}
vcm_src vcm_s 0 1.5
rcm vcm_s vcm 10
von   on  0 {vdd}
voff  off 0 0

* input capacitor at the input common mode, through 600 ohm
vin_src in_s 0 dc 1.5 ac 0
rin  in_s in 600
xsin in bin on off avdd 0 tgate
cin  bin tin {cin}
xtin tin vcm on 0 nswitch

* reference capacitor at vrefn
vlow_src low_s 0 dc 1.0 ac 0
rlow low_s low 10
xslow low blow on off avdd 0 tgate
clow  blow tlow {cref}
xtlow tlow vcm on 0 nswitch

* reference capacitor at vrefp
vhigh_src high_s 0 dc 2.0 ac 0
rhigh high_s high 10
xshigh high bhigh on off avdd 0 tgate
chigh  bhigh thigh {cref}
xthigh thigh vcm on 0 nswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

noise v(bin,tin) vin_src dec 20 1k 100g
setplot previous
wrdata switch_input.txt onoise_spectrum
noise v(bin,tin) vin_src dec 1 1k 100g 1
setplot previous
wrdata switch_input_shares.txt all

noise v(blow,tlow) vlow_src dec 20 1k 100g
setplot previous
wrdata switch_low.txt onoise_spectrum
noise v(blow,tlow) vlow_src dec 1 1k 100g 1
setplot previous
wrdata switch_low_shares.txt all

noise v(bhigh,thigh) vhigh_src dec 20 1k 100g
setplot previous
wrdata switch_high.txt onoise_spectrum
noise v(bhigh,thigh) vhigh_src dec 1 1k 100g 1
setplot previous
wrdata switch_high_shares.txt all
.endc
.end
