* Capacitor reader test: both integrator leaves with known capacitors
* (read at the wcs corner: 1.65 fF/um^2 and 40 aF/um of edge).

.subckt integrator1_leaf avdd avss inp inn vrefp vrefn vcm outp outn
+ sump sumn
* input capacitors, 4 x 166.6 fF, and their plate wiring
XCinp tinp binp cap_cmim w=10u l=10u m=4
XCinn tinn binn cap_cmim w=10u l=10u m=4  $ same as XCinp
Cw1 tinp binp 3.6f
Cw2 binn tinn 2.0e-15
* reference capacitors, 4 x 158.31 fF
XCrefa tra bra cap_cmim w=10u l=9.5u m=4
XCrefb trb brb cap_cmim w=10u l=9.5u
+ m=4
Cw3 tra bra 1.0f
* trim groups, 1.81 fF units in series with 15.33 fF
XCua0 tra ma0 cap_cmim w=1u l=1u m=1
XCsa0 ma0 bra cap_cmim w=3u l=3u m=1
XCua1 tra ma1 cap_cmim w=1u l=1u m=2
XCsa1 ma1 bra cap_cmim w=3u l=3u m=2
XCua2 tra ma2 cap_cmim w=1u l=1u m=4
XCsa2 ma2 bra cap_cmim w=3u l=3u m=4
XCua3 tra ma3 cap_cmim w=1u l=1u m=8
XCsa3 ma3 bra cap_cmim w=3u l=3u m=8
XCua4 tra ma4 cap_cmim w=1u l=1u m=16
XCsa4 ma4 bra cap_cmim w=3u l=3u m=16
XCub0 trb mb0 cap_cmim w=1u l=1u m=1
XCsb0 mb0 brb cap_cmim w=3u l=3u m=1
XCub1 trb mb1 cap_cmim w=1u l=1u m=2
XCsb1 mb1 brb cap_cmim w=3u l=3u m=2
XCub2 trb mb2 cap_cmim w=1u l=1u m=4
XCsb2 mb2 brb cap_cmim w=3u l=3u m=4
XCub3 trb mb3 cap_cmim w=1u l=1u m=8
XCsb3 mb3 brb cap_cmim w=3u l=3u m=8
XCub4 trb mb4 cap_cmim w=1u l=1u m=16
XCsb4 mb4 brb cap_cmim w=3u l=3u m=16
* middle node wiring of group a4: 1 fF beside its units, 2 fF to ground
Cw4 ma4 tra 1f
Cw5 ma4 avss 2f
* integration capacitors, 4133 fF, and the summing node wiring
XCintp sump outp cap_cmim w=50u l=50u
XCintn sumn outn cap_cmim w=50u l=50u
Cw6 outp sump 5f
Cw7 sump avss 40f
Cw8 sumn avss 30f
Cw9 tinp sump 4f
* switches and devices carry no capacitance here
Xtip2 tinp sump p2 avss nswitch
XM1 otap inp tail avdd sg13_hv_pmos w=10u l=1u ng=1
.ends integrator1_leaf

.subckt integrator2_leaf avdd avss inp inn vrefp vrefn vcm outp outn sump sumn
XCsp tsp bsp cap_cmim w=10u l=10u
XCsn tsn bsn cap_cmim w=10u l=10u
XCrefa tra bra cap_cmim w=5u l=5u
XCrefb trb brb cap_cmim w=5u l=5u
XCintp sump outp cap_cmim w=14u l=14u
XCintn sumn outn cap_cmim w=14u l=14u
Cw1 sump avss 10f
.ends integrator2_leaf
