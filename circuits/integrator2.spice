* ------------------------------------------------------------------------------
* integrator2.spice  second integrator, leaf with its loops closed
* ------------------------------------------------------------------------------

* Each loop-break pair of the leaf is one net here.
.subckt integrator2 avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db ibn ibp
Xleaf avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db ibn ibp
+ outp outn cmfb cmfb sump sumn integrator2_leaf
.ends integrator2
