whole modulator on transistors at a DC input
* ------------------------------------------------------------------------------
* modulator.sp  density of ones and analog power at a DC input
* ------------------------------------------------------------------------------
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/modulator.spice

.param vin=0
.param period=81.3802083n
.param clock_start=2u

* supplies ramp in 1 us
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* reference and common mode from the bench
* They ramp with avdd, because a reference ahead of the supply forward-biases
* the wells of the reference switches.
vrefp_src vrefp_s 0 pwl(0 0 1u 2.0)
vrefn_src vrefn_s 0 pwl(0 0 1u 1.0)
vcm_src   vcm_s   0 pwl(0 0 1u 1.5)
rrefp vrefp_s vrefp 10
rrefn vrefn_s vrefn 10
rcm   vcm_s   vcm   10

* decoupling at the pins, as on the board
cdrefp vrefp 0 1n
cdrefn vrefn 0 1n
cdcm   vcm   0 1n

* differential input through 600 ohm per side
vinp_src inp_s 0 pwl(0 0 1u {1.5 + vin/2})
vinn_src inn_s 0 pwl(0 0 1u {1.5 - vin/2})
rinp inp_s inp 600
rinn inn_s inn 600

* clock from 2 us, 1 ns edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} {clock_start} 1n 1n {period/2 - 1n} {period})
rclk clk_s clk 50

* trim word at code 16 and chop low, on the logic supply
vtrim4 trim4 0 pwl(0 0 1u {dvdd})
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vchop  chop  0 0

xdut avdd 0 dvdd 0 inp inn vrefp vrefn vcm clk trim4 trim3 trim2 trim1 trim0 chop
+ bitstream bit_clk modulator

* output loads of the logic that follows
cbit  bitstream 0 20f
cbclk bit_clk   0 20f

* run options
* The density of ones is a count, so the deck loosens the tolerances that the
* other benches keep tight: gear at reltol 2e-3 takes about 8 CPU minutes for
* 288 cycles at typical. With abstol at 100 pA runs got further before a
* timestep-too-small stop than at 1 pA (design failure notes, section 3.2).
.option reltol=2e-3 abstol=1e-10

* Bits 32 to 287 after the clock starts: 2 us + 32 and + 288 periods.
.tran 5n 25.5u
.save v(bitstream) v(bit_clk) v(avdd) i(vavdd) v(xdut.x1p) v(xdut.x1n)

.control
set wr_singlescale
run
meas tran avdd_current avg i(vavdd) from=4.6042u to=25.4375u
meas tran avdd_level avg v(avdd) from=4.6042u to=25.4375u
meas tran x1p_mean avg v(xdut.x1p) from=4.6042u to=25.4375u
meas tran x1n_mean avg v(xdut.x1n) from=4.6042u to=25.4375u
let analog_power_mw = -avdd_current*avdd_level*1e3
let x1_mean_mv = (x1p_mean - x1n_mean)*1e3
echo "analog_power_mw = $&analog_power_mw"
echo "x1_mean_mv = $&x1_mean_mv"
wrdata bits.txt v(bit_clk) v(bitstream)
.endc
.end
