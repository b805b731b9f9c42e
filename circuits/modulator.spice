* ------------------------------------------------------------------------------
* modulator.spice  analog top of the second-order modulator
* ------------------------------------------------------------------------------
.subckt modulator avdd avss dvdd dvss inp inn vrefp vrefn vcm clk
+ trim4 trim3 trim2 trim1 trim0 chop bitstream bit_clk

* bias and clocks
xbias avdd avss ib1n ib1p ib2n ib2p bias
xclock avdd avss clk p1 p1b p1d p1db p2 p2b p2d p2db clockgen

* loop filter
xint1 avdd avss inp inn vrefp vrefn vcm x1p x1n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ch chb ib1n ib1p integrator1
xint2 avdd avss x1p x1n vrefp vrefn vcm x2p x2n p1 p1b p1d p1db p2 p2b p2d p2db d db
+ ib2n ib2p integrator2

* quantizer
xcomp avdd avss x2p x2n p1 p1b p2 p2b d db comparator

* logic interface
xshift avdd avss dvdd dvss d p2 bitstream bit_clk trim4 trim3 trim2 trim1 trim0 chop
+ t4 t4b t3 t3b t2 t2b t1 t1b t0 t0b ch chb levelshift

* estimated wire loads
* Lengths from a floorplan of about 400 um by 300 um, at 0.1 fF/um of Metal2 to substrate.
* The first integrator's wiring comes from its extracted layout.
cwx2p  x2p  avss 20f
cwx2n  x2n  avss 20f
cwd    d    avss 40f
cwdb   db   avss 40f
cwp1   p1   avss 60f
cwp1b  p1b  avss 60f
cwp1d  p1d  avss 60f
cwp1db p1db avss 60f
cwp2   p2   avss 60f
cwp2b  p2b  avss 60f
cwp2d  p2d  avss 60f
cwp2db p2db avss 60f
.ends modulator
