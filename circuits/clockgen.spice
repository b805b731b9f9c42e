* ------------------------------------------------------------------------------
* clockgen.spice  non-overlapping two-phase clock generator
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* local gates
* ------------------------------------------------------------------------------

.subckt clockgen_inv a y avdd avss wn=1u wp=2u lengthn=0.45u lengthp=0.4u
xmn  y a avss avss sg13_hv_nmos w={wn} l={lengthn}  $ sized by the instance
xmp  y a avdd avdd sg13_hv_pmos w={wp} l={lengthp}  $ sized by the instance
.ends clockgen_inv

* The long series PMOS make the slow rising edge of the NOR the main part of
* the non-overlap gap, so the gap depends little on the line loads.
.subckt clockgen_nor2 a b y avdd avss
xmna y a avss avss sg13_hv_nmos w=0.6u l=0.45u  $ fast fall, starts the handover
xmnb y b avss avss sg13_hv_nmos w=0.6u l=0.45u  $ fast fall, starts the handover
xmpa m a avdd avdd sg13_hv_pmos w=1u   l=2.5u   $ slow rise, 1.7 ns gap at typical
xmpb y b m    avdd sg13_hv_pmos w=1u   l=2.5u   $ slow rise, 1.7 ns gap at typical
.ends clockgen_nor2

* ------------------------------------------------------------------------------
* clockgen
* ------------------------------------------------------------------------------

.subckt clockgen avdd avss clk p1 p1b p1d p1db p2 p2b p2d p2db

* clock input
xin1  clk  clkb avdd avss clockgen_inv wn=1u   wp=2u  $ light load on clk
xin2  clkb clkt avdd avss clockgen_inv wn=1u   wp=2u  $ true clock for the phase 2 NOR

* cross-coupled NOR loop
* Each NOR takes the other phase's delayed line from its driver output, so a
* phase rises only after the other delayed phase has fallen on its wire.
xnor1 clkb p2d  n1   avdd avss clockgen_nor2
xnor2 clkt p1d  n2   avdd avss clockgen_nor2

* phase 1
xa1   n1   a1   avdd avss clockgen_inv wn=1u   wp=2u  $ predriver, fans out to three
xc1   a1   c1   avdd avss clockgen_inv wn=1u   wp=2u  $ predriver of the complement
xp1   a1   p1   avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xp1b  c1   p1b  avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xs11  a1   s11  avdd avss clockgen_inv wn=0.3u wp=0.6u lengthn=2.2u lengthp=2.2u  $ long l, 0.8 ns lag at typical
xs12  s11  s12  avdd avss clockgen_inv wn=1u   wp=2u  $ restores the slow edge
xs13  s12  s13  avdd avss clockgen_inv wn=1u   wp=2u  $ predriver of the complement
xp1d  s12  p1d  avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xp1db s13  p1db avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow

* phase 2
xa2   n2   a2   avdd avss clockgen_inv wn=1u   wp=2u  $ predriver, fans out to three
xc2   a2   c2   avdd avss clockgen_inv wn=1u   wp=2u  $ predriver of the complement
xp2   a2   p2   avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xp2b  c2   p2b  avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xs21  a2   s21  avdd avss clockgen_inv wn=0.3u wp=0.6u lengthn=2.2u lengthp=2.2u  $ long l, 0.8 ns lag at typical
xs22  s21  s22  avdd avss clockgen_inv wn=1u   wp=2u  $ restores the slow edge
xs23  s22  s23  avdd avss clockgen_inv wn=1u   wp=2u  $ predriver of the complement
xp2d  s22  p2d  avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow
xp2db s23  p2db avdd avss clockgen_inv wn=3u   wp=9u  $ 0.3 pF in under 1 ns at slow

.ends clockgen
