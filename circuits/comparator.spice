* ------------------------------------------------------------------------------
* comparator.spice  drain-strobed regenerative latch with SR output latch
* ------------------------------------------------------------------------------

* Both cross-coupled pairs keep their sources on the rails and are strobed at
* their drains rather than their sources, which avoids back-gating and speeds
* up regeneration (Yavari and Shoaee, The Design of Sigma-Delta Analog to
* Digital Converters for Digital Audio, section 3.B). An integrating front
* stage drives the drain strobes, so the side with the higher input is released
* first. The front stage is precharged only while p2 is high, so its precharge
* devices and its tail switch never conduct together.

.subckt comparator avdd avss inp inn p1 p1b p2 p2b d db

* ------------------------------------------------------------------------------
* integrating front stage
* ------------------------------------------------------------------------------

xtail tail   p1  avss avss sg13_hv_nmos w=1u   l=0.45u  $ conducts only in phase 1, drains fall in about 0.2 ns
xinp  fall_p inp tail avss sg13_hv_nmos w=2u   l=0.45u  $ input pair, short l for gm, small Cgd for kickback
xinn  fall_n inn tail avss sg13_hv_nmos w=2u   l=0.45u  $ input pair, matched to xinp
xpcp  fall_p p2b avdd avdd sg13_hv_pmos w=0.5u l=0.4u   $ precharge well inside phase 2
xpcn  fall_n p2b avdd avdd sg13_hv_pmos w=0.5u l=0.4u   $ precharge well inside phase 2

* ------------------------------------------------------------------------------
* regenerative latch
* ------------------------------------------------------------------------------

* cross-coupled pairs
xlpp  mid_p  outn avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ regeneration and rail restore
xlpn  mid_n  outp avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ regeneration and rail restore
xlnp  outp   outn avss avss sg13_hv_nmos w=1u   l=0.45u  $ regeneration, gm/C sets the time constant
xlnn  outn   outp avss avss sg13_hv_nmos w=1u   l=0.45u  $ regeneration, matched

* drain strobes
xstp  outp   fall_p mid_p avdd sg13_hv_pmos w=1u   l=0.4u   $ sized as xlpp, the pair restores the rail in 0.5 ns
xstn  outn   fall_n mid_n avdd sg13_hv_pmos w=1u   l=0.4u   $ sized as xlpn, the pair restores the rail in 0.5 ns
xrsp  outp   fall_p avss  avss sg13_hv_nmos w=0.5u l=0.45u  $ reset, small to load the latch node little
xrsn  outn   fall_n avss  avss sg13_hv_nmos w=0.5u l=0.45u  $ reset, small to load the latch node little

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------

* Equal inverters isolate the latch nodes from the SR latch. A latch hung
* directly on them loads them by its stored state and gives several mV of
* hysteresis.
xbnp  set_b   outp avss avss sg13_hv_nmos w=0.5u l=0.45u  $ equal load on both latch nodes
xbpp  set_b   outp avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ equal load on both latch nodes
xbnn  clear_b outn avss avss sg13_hv_nmos w=0.5u l=0.45u  $ equal load on both latch nodes
xbpn  clear_b outn avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ equal load on both latch nodes

* NAND pair: set_b low sets d, clear_b low clears it, both high hold.
* The set_b and clear_b devices sit at the foot of each NMOS stack, so the gate
* load they present is the same in either stored state. At the top of the
* stack that load followed the state and gave about 0.5 mV of hysteresis.
xsp1  d       set_b   avdd    avdd sg13_hv_pmos w=3u l=0.4u   $ pull-up, 100 fF in under 1 ns
xsp2  d       db      avdd    avdd sg13_hv_pmos w=3u l=0.4u   $ pull-up, 100 fF in under 1 ns
xsn2  d       db      set_m   avss sg13_hv_nmos w=2u l=0.45u  $ series pull-down, 100 fF in under 1 ns
xsn1  set_m   set_b   avss    avss sg13_hv_nmos w=2u l=0.45u  $ series pull-down, 100 fF in under 1 ns
xrp1  db      clear_b avdd    avdd sg13_hv_pmos w=3u l=0.4u   $ pull-up, 100 fF in under 1 ns
xrp2  db      d       avdd    avdd sg13_hv_pmos w=3u l=0.4u   $ pull-up, 100 fF in under 1 ns
xrn2  db      d       clear_m avss sg13_hv_nmos w=2u l=0.45u  $ series pull-down, 100 fF in under 1 ns
xrn1  clear_m clear_b avss    avss sg13_hv_nmos w=2u l=0.45u  $ series pull-down, 100 fF in under 1 ns

.ends comparator
