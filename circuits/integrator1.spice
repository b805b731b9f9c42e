* ------------------------------------------------------------------------------
* integrator1.spice  first integrator, leaf with its loops closed
* ------------------------------------------------------------------------------

* Each loop-break pair of the leaf is one net here. The straps that join
* them belong to this level and are not part of the drawn leaf.
.subckt integrator1 avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ chop chopb ibn ibp
Xleaf avdd avss inp inn vrefp vrefn vcm outp outn
+ p1 p1b p1d p1db p2 p2b p2d p2db d db
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ chop chopb ibn ibp
+ outp outn cmfb cmfb sump sumn integrator1_leaf
.ends integrator1
