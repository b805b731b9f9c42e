* ------------------------------------------------------------------------------
* switches.spice  analog switches and a small avdd gate
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------ tgate
* Ron stays under 500 ohm from 0.5 V to 2.5 V at every corner (about 410 ohm
* worst, near 1.5 V at the slow corner).
.subckt tgate a b on onb avdd avss
XMn a on  b avss sg13_hv_nmos w=10u l=0.45u ng=2  $ Ron 240 ohm at 0.5 V, slow corner
XMp a onb b avdd sg13_hv_pmos w=30u l=0.40u ng=6  $ 3x nmos, carries 1.25 V to 2.5 V
.ends tgate

* ------------------------------------------------------------------ nswitch
* Top-plate and decision-steering switch, only ever near vcm.
.subckt nswitch a b on avss
XMn a on b avss sg13_hv_nmos w=10u l=0.45u ng=2  $ Ron 650 ohm at 1.5 V, slow corner
.ends nswitch

* ------------------------------------------------------------------ pswitch
* PMOS-only switch, a gate load in the clock testbench.
.subckt pswitch a b onb avdd
XMp a onb b avdd sg13_hv_pmos w=30u l=0.40u ng=6  $ same PMOS as the tgate
.ends pswitch

* ------------------------------------------------------------------ nswitch_small
* Middle-node reset and hold of a trim group. It is kept small to limit
* charge injection into nodes of 19 fF to 300 fF.
.subckt nswitch_small a b on avss
XMn a on b avss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ tau about 6 ns on 300 fF at the slow corner
.ends nswitch_small

* ------------------------------------------------------------------ nor2_hv
.subckt nor2_hv a b out avdd avss
XMna out a avss avss sg13_hv_nmos w=2u  l=0.45u ng=1  $ 60 fF of switch gates in 0.3 ns
XMnb out b avss avss sg13_hv_nmos w=2u  l=0.45u ng=1  $ 60 fF of switch gates in 0.3 ns
XMpa mid a avdd avdd sg13_hv_pmos w=12u l=0.40u ng=2  $ series pair, 3x nmos each
XMpb out b mid  avdd sg13_hv_pmos w=12u l=0.40u ng=2  $ series pair, 3x nmos each
* A d edge on XMpb while p2b holds XMpa off kicked the floating mid node about
* 0.3 V above avdd, and modulator runs stopped on a timestep too small there.
* 49 fF to avdd holds the node inside the rail.
XCmid mid  avdd cap_cmim w=5.7u l=5.7u  $ 49 fF against the gate coupling of XMpb
.ends nor2_hv
