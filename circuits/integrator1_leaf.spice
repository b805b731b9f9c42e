* ------------------------------------------------------------------------------
* integrator1_leaf.spice  first integrator leaf with loop-break ports
* ------------------------------------------------------------------------------

* Side p integrates onto outp through the OTA inverting input (sump), side n
* onto outn through the non-inverting input (sumn). Each reference capacitor
* swaps between vrefp and vrefn every cycle and d only picks the summing node
* it joins, so the reference load does not depend on the signal (Adams et al.,
* Theory and Practical Implementation of a Fifth-Order Sigma-Delta A/D
* Converter, section 6.2 and Fig. 14).

.subckt integrator1_leaf avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ chop chopb ibn ibp
+ otap otan cmsense cmgate sump sumn

* ------------------------------------------------------------------ OTA
* The amplifier drives otap and otan, while Cint, the CMFB sense capacitors
* and the next stage hang on outp and outn. The CMFB network drives cmsense
* and the sinks listen on cmgate. The parent joins each pair, and the loop
* benches open them there.
Xcore avdd avss sumn sump otap otan cmgate ibn ibp ota1_core
Xcmfb avdd avss outp outn cmsense ibp vcm p1 p1b p2 p2b ota1_cmfb

* ------------------------------------------------------------------ integration capacitors
XCintp sump outp cap_cmim w=61.43u l=61.43u  $ 5.670 pF, a1 = 2 Cin/Cint1 = 0.353
XCintn sumn outn cap_cmim w=61.43u l=61.43u  $ 5.670 pF

* ------------------------------------------------------------------ input chopper
* A static swap ahead of the sampling switches. With chop high each input
* capacitor sees its two sampling phases exchanged. Each position is two
* tgates in parallel, because the input charge of phase 2 reaches the summing
* node through the 600 ohm source and both switches in series. The gates are
* static, so the wider switch injects no charge.
Xchppa inp chinp chopb chop  avdd avss tgate
Xchppb inp chinp chopb chop  avdd avss tgate
Xchpxa inn chinp chop  chopb avdd avss tgate
Xchpxb inn chinp chop  chopb avdd avss tgate
Xchnna inn chinn chopb chop  avdd avss tgate
Xchnnb inn chinn chopb chop  avdd avss tgate
Xchnxa inp chinn chop  chopb avdd avss tgate
Xchnxb inp chinn chop  chopb avdd avss tgate

* ------------------------------------------------------------------ input sampling
* Cross-coupled, side p takes chinp in phase 1 and chinn in phase 2.
Xsip1 chinp binp p1d p1db avdd avss tgate
Xsip2 chinn binp p2d p2db avdd avss tgate
Xsin1 chinn binn p1d p1db avdd avss tgate
Xsin2 chinp binn p2d p2db avdd avss tgate

* Cin and Cref are four units each, so that the drawn array puts the four
* capacitors in common centroid. The Cref unit is 0.95 fF under the value
* that gives a code-16 ratio of 1 on plates alone, because the extracted
* wiring adds to the reference charge (trim array, bottom plates and the
* summing-side tracks). Its size is set on the extraction.
XCinp tinp binp cap_cmim w=12.86u l=12.855u m=4  $ 4 x 250.03 fF, 1.000 pF
XCinn tinn binn cap_cmim w=12.86u l=12.855u m=4  $ 4 x 250.03 fF, 1.000 pF

* Each summing-node switch is two nswitch in parallel, which takes about
* 120 uV off the settling error at the slow corner.
Xtip1  tinp vcm  p1 avss nswitch
Xtip2a tinp sump p2 avss nswitch
Xtip2b tinp sump p2 avss nswitch
Xtin1  tinn vcm  p1 avss nswitch
Xtin2a tinn sumn p2 avss nswitch
Xtin2b tinn sumn p2 avss nswitch

* ------------------------------------------------------------------ reference steering
* ptd is p2 and d, ptdb is p2 and db. d only changes in phase 1.
Xgd  p2b db ptd  avdd avss nor2_hv
Xgdb p2b d  ptdb avdd avss nor2_hv

* Capacitor a takes vrefn in phase 1 and vrefp in phase 2, so it pulls its
* side down by Cref Vref/Cint1. Capacitor b does the reverse. The bottom
* plates use transmission gates because ptd opens the top plate about 0.3 ns
* after p2, and the charge that single NMOS or PMOS switches inject then
* costs about 0.1 % of reference gain.
Xrba1 vrefn bra p1d p1db avdd avss tgate
Xrba2 vrefp bra p2d p2db avdd avss tgate
Xrbb1 vrefp brb p1d p1db avdd avss tgate
Xrbb2 vrefn brb p2d p2db avdd avss tgate

XCrefa tra bra cap_cmim w=12.66u  l=12.61u m=4  $ 4 x 241.49 fF, 0.966 pF
XCrefb trb brb cap_cmim w=12.66u  l=12.61u m=4  $ 4 x 241.49 fF, 0.966 pF

Xrta1  tra vcm  p1   avss nswitch
Xrtapa tra sump ptd  avss nswitch
Xrtapb tra sump ptd  avss nswitch
Xrtana tra sumn ptdb avss nswitch
Xrtanb tra sumn ptdb avss nswitch
Xrtb1  trb vcm  p1   avss nswitch
Xrtbna trb sumn ptd  avss nswitch
Xrtbnb trb sumn ptd  avss nswitch
Xrtbpa trb sump ptdb avss nswitch
Xrtbpb trb sump ptdb avss nswitch

* ------------------------------------------------------------------ reference trim
* A branch is a 2.14 fF unit in series with 17.47 fF, which adds 1.907 fF
* (0.19 % of Cin). Every group sits between the top and bottom plates of its
* reference capacitor. The middle node of a group floats in phase 2 and is
* reset to vcm in phase 1, when both ends are at known voltages. A low trim
* bit holds the middle node at vcm, so the group moves no charge onto the top
* plate. Only the complement lines trimKb are needed, so trimK is left open.

* capacitor a
Xta4rst vcm ma4 p1     avss nswitch_small
Xta4off vcm ma4 trim4b avss nswitch_small
XCua4 tra ma4 cap_cmim w=1.14u l=1.145u m=16  $ 16 x 2.14 fF unit, the smallest cmim area
XCsa4 ma4 bra  cap_cmim w=3.36u l=3.36u m=16  $ 16 x 17.47 fF, sets 1.907 fF a branch
Xta3rst vcm ma3 p1     avss nswitch_small
Xta3off vcm ma3 trim3b avss nswitch_small
XCua3 tra ma3 cap_cmim w=1.14u l=1.145u m=8  $ 8 x 2.14 fF unit, the smallest cmim area
XCsa3 ma3 bra  cap_cmim w=3.36u l=3.36u m=8  $ 8 x 17.47 fF, sets 1.907 fF a branch
Xta2rst vcm ma2 p1     avss nswitch_small
Xta2off vcm ma2 trim2b avss nswitch_small
XCua2 tra ma2 cap_cmim w=1.14u l=1.145u m=4  $ 4 x 2.14 fF unit, the smallest cmim area
XCsa2 ma2 bra  cap_cmim w=3.36u l=3.36u m=4  $ 4 x 17.47 fF, sets 1.907 fF a branch
Xta1rst vcm ma1 p1     avss nswitch_small
Xta1off vcm ma1 trim1b avss nswitch_small
XCua1 tra ma1 cap_cmim w=1.14u l=1.145u m=2  $ 2 x 2.14 fF unit, the smallest cmim area
XCsa1 ma1 bra  cap_cmim w=3.36u l=3.36u m=2  $ 2 x 17.47 fF, sets 1.907 fF a branch
Xta0rst vcm ma0 p1     avss nswitch_small
Xta0off vcm ma0 trim0b avss nswitch_small
XCua0 tra ma0 cap_cmim w=1.14u l=1.145u m=1  $ 1 x 2.14 fF unit, the smallest cmim area
XCsa0 ma0 bra  cap_cmim w=3.36u l=3.36u m=1  $ 1 x 17.47 fF, sets 1.907 fF a branch

* capacitor b
Xtb4rst vcm mb4 p1     avss nswitch_small
Xtb4off vcm mb4 trim4b avss nswitch_small
XCub4 trb mb4 cap_cmim w=1.14u l=1.145u m=16  $ 16 x 2.14 fF unit, the smallest cmim area
XCsb4 mb4 brb  cap_cmim w=3.36u l=3.36u m=16  $ 16 x 17.47 fF, sets 1.907 fF a branch
Xtb3rst vcm mb3 p1     avss nswitch_small
Xtb3off vcm mb3 trim3b avss nswitch_small
XCub3 trb mb3 cap_cmim w=1.14u l=1.145u m=8  $ 8 x 2.14 fF unit, the smallest cmim area
XCsb3 mb3 brb  cap_cmim w=3.36u l=3.36u m=8  $ 8 x 17.47 fF, sets 1.907 fF a branch
Xtb2rst vcm mb2 p1     avss nswitch_small
Xtb2off vcm mb2 trim2b avss nswitch_small
XCub2 trb mb2 cap_cmim w=1.14u l=1.145u m=4  $ 4 x 2.14 fF unit, the smallest cmim area
XCsb2 mb2 brb  cap_cmim w=3.36u l=3.36u m=4  $ 4 x 17.47 fF, sets 1.907 fF a branch
Xtb1rst vcm mb1 p1     avss nswitch_small
Xtb1off vcm mb1 trim1b avss nswitch_small
XCub1 trb mb1 cap_cmim w=1.14u l=1.145u m=2  $ 2 x 2.14 fF unit, the smallest cmim area
XCsb1 mb1 brb  cap_cmim w=3.36u l=3.36u m=2  $ 2 x 17.47 fF, sets 1.907 fF a branch
Xtb0rst vcm mb0 p1     avss nswitch_small
Xtb0off vcm mb0 trim0b avss nswitch_small
XCub0 trb mb0 cap_cmim w=1.14u l=1.145u m=1  $ 1 x 2.14 fF unit, the smallest cmim area
XCsb0 mb0 brb  cap_cmim w=3.36u l=3.36u m=1  $ 1 x 17.47 fF, sets 1.907 fF a branch

.ends integrator1_leaf
