whole modulator on transistors at a DC input
* ------------------------------------------------------------------------------
* modulator.sp  density of ones and analog power at a DC input
* ------------------------------------------------------------------------------
.include ../circuits/integrator1_leaf.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2_leaf.spice
.include ../circuits/integrator2.spice
.include ../circuits/modulator.spice

.param vin=0
.param period=81.3802083n

* counting window, read back by benches/density.py from window.txt
.param clock_start=2u
.param first_bit=32
.param bit_count=256
.param window_start={clock_start + first_bit*period}
.param window_stop={clock_start + (first_bit + bit_count)*period}
.csparam vdd={vdd}
.csparam clock_start={clock_start}
.csparam first_bit={first_bit}
.csparam bit_count={bit_count}
.csparam window_start={window_start}
.csparam window_stop={window_stop}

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
* KLU is set here alone, because it breaks .noise in the benches that keep the
* configuration's options. The figure is a count, so the tolerance is the
* loosest at which every corner and mismatch run completes with the counts of
* a run at reltol 2.5e-4 throughout: reltol 2.5e-4 through the supply ramp,
* where 5e-4 stopped the cold corner (design failure notes, section 3.3), and
* from 1.8 us on reltol 6e-4 with trtol 14 in place of ngspice's 7, which lets
* each step grow where the truncation error is small. reltol 1e-3 stopped the
* run at 0.7 Vref with 'Timestep too small' (design failure notes, section
* 3.14), and 7e-4 the run at the fast corner and 0.5 Vref once the first
* integrator's chopper and summing side were redrawn (section 3.16).
.param ramp_reltol=2.5e-4
.param clocked_reltol=6e-4
.param settled_time=1.8u
.csparam clocked_reltol={clocked_reltol}
.csparam settled_time={settled_time}
.option klu reltol={ramp_reltol}

.tran 5n {window_stop + period}
.save v(bitstream) v(bit_clk) i(vavdd) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.control
set wr_singlescale
stop when time > $&settled_time
run
delete all
option reltol=$&clocked_reltol trtol=14
resume
meas tran avdd_current avg i(vavdd) from=$&window_start to=$&window_stop
meas tran x1p_mean avg v(xdut.x1p) from=$&window_start to=$&window_stop
meas tran x1n_mean avg v(xdut.x1n) from=$&window_start to=$&window_stop
let analog_power_mw = -avdd_current*vdd*1e3
let x1_mean_mv = (x1p_mean - x1n_mean)*1e3
echo "analog_power_mw = $&analog_power_mw"
echo "x1_mean_mv = $&x1_mean_mv"
echo "clock_start $&clock_start" > window.txt
echo "first_bit $&first_bit" >> window.txt
echo "bit_count $&bit_count" >> window.txt
wrdata waveforms.txt v(bit_clk) v(bitstream) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
