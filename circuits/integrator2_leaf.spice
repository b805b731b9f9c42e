* ------------------------------------------------------------------------------
* integrator2_leaf.spice  second integrator leaf with loop-break ports
* ------------------------------------------------------------------------------

* Side p integrates onto outp through the OTA inverting input (sump = ota inn),
* side n onto outn. The reference capacitors swap as in the first integrator.

.subckt integrator2_leaf avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db ibn ibp
+ otap otan cmsense cmgate sump sumn

* ------------------------------------------------------------------ OTA
* Loop-break pairs as in the first integrator, joined by the parent.
Xcore avdd avss sumn sump otap otan cmgate ibn ibp ota2_core
Xcmfb avdd avss outp outn cmsense ibp vcm p1 p1b p2 p2b ota2_cmfb

* ------------------------------------------------------------------ integration capacitors
XCintp sump outp cap_cmim w=14.99u l=14.99u  $ 0.340 pF, Cint2 of the coefficient table
XCintn sumn outn cap_cmim w=14.99u l=14.99u  $ 0.340 pF, Cint2 of the coefficient table

* ------------------------------------------------------------------ input sampling
* The bottom plates are shorted together in phase 2, so each side moves
* Cs2 x1/2 whatever the common mode of x1.
Xsip1 inp bsp p1d p1db avdd avss tgate
Xsin1 inn bsn p1d p1db avdd avss tgate
Xsb2  bsp bsn p2d p2db avdd avss tgate

XCsp tsp bsp cap_cmim w=12.855u l=12.855u  $ 0.250 pF, c1 = Cs2/Cint2 = 0.736
XCsn tsn bsn cap_cmim w=12.855u l=12.855u  $ 0.250 pF

Xtsp1 tsp vcm  p1 avss nswitch
Xtsp2 tsp sump p2 avss nswitch
Xtsn1 tsn vcm  p1 avss nswitch
Xtsn2 tsn sumn p2 avss nswitch

* ------------------------------------------------------------------ reference steering
* ptd is p2 and d, ptdb is p2 and db. d only changes in phase 1.
Xgd  p2b db ptd  avdd avss nor2_hv
Xgdb p2b d  ptdb avdd avss nor2_hv

* Capacitor a takes vrefn in phase 1 and vrefp in phase 2, so it pulls its
* side down by Cref Vref/Cint2. Capacitor b does the reverse. The bottom
* plates use transmission gates because ptd opens the top plate about 0.3 ns
* after p2, and the charge that single NMOS or PMOS switches inject then
* costs about 0.1 % of reference gain.
Xrba1 vrefn bra p1d p1db avdd avss tgate
Xrba2 vrefp bra p2d p2db avdd avss tgate
Xrbb1 vrefp brb p1d p1db avdd avss tgate
Xrbb2 vrefn brb p2d p2db avdd avss tgate

XCrefa tra bra cap_cmim w=8.42u l=8.42u  $ 0.108 pF, a2p = 2 Cref2/Cint2 = 0.634
XCrefb trb brb cap_cmim w=8.42u l=8.42u  $ 0.108 pF

Xrta1 tra vcm  p1   avss nswitch
Xrtap tra sump ptd  avss nswitch
Xrtan tra sumn ptdb avss nswitch
Xrtb1 trb vcm  p1   avss nswitch
Xrtbn trb sumn ptd  avss nswitch
Xrtbp trb sump ptdb avss nswitch

.ends integrator2_leaf
