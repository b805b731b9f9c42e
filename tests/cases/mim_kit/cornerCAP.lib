* Capacitor corner sections for the MIM reader tests, in the layout of the
* PDK's cornerCAP.lib, with two corners only.
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.include capacitors_mod.lib
.ENDL cap_wcs

.LIB cap_twice
.param cap_carea = 1.5E-15
.param cap_carea = 1.6E-15
.include capacitors_mod.lib
.ENDL cap_twice

.LIB cap_garbled
.param cap_carea = 1.5E-15x
.include capacitors_mod.lib
.ENDL cap_garbled
