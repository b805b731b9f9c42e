* ------------------------------------------------------------------------------
* ota1.spice  first-integrator folded-cascode OTA
* ------------------------------------------------------------------------------

* Currents scale from the 10 uA inputs in units of one finger (10 um PMOS at
* l = 1 um, 10 um NMOS at l = 2 um). Tail 34 units, each PMOS source 23 and
* each sink 40, so the sinks carry the tail and both sources. The ibp
* diode doubles as the CMFB reference vbn. The sink gate cmfb is a port of
* ota1_core, so a testbench can break the common-mode loop there.

* The tail is set by phase 2 settling rather than by gain. The input and
* reference charge reaches the summing node through up to 1.7 kohm of source
* and switch resistance, which stretches the closed-loop time constant from
* about 2.2 ns to 3.3 ns at the slow corner with a 300 uA tail. The larger
* tail brings it to 3.1 ns and shortens the slewing that comes first.

* ---------------------------------------------------------------- amplifier
.subckt ota1_core avdd avss inp inn outp outn cmfb ibn ibp

* bias branches
XMpd  ibn  ibn  avdd avdd sg13_hv_pmos w=10u  l=1u   ng=1   $ PMOS unit diode, 10 uA, Vdsat 0.2 V
XMnd  ibp  ibp  avss avss sg13_hv_nmos w=10u  l=2u   ng=1   $ NMOS unit diode, 10 uA, also vbn
XMpc  vcn  ibn  avdd avdd sg13_hv_pmos w=10u  l=1u   ng=1   $ one unit into the NMOS cascode bias
XMnc  vcn  vcn  avss avss sg13_hv_nmos w=0.5u l=1.4u ng=1   $ weak diode, sink Vds 0.4 V
XMnq  vcp  ibp  avss avss sg13_hv_nmos w=10u  l=2u   ng=1   $ one unit out of the PMOS cascode bias
XMpq  vcp  vcp  avdd avdd sg13_hv_pmos w=1.4u l=1u   ng=1   $ weak diode, source Vds 0.35 V

* input pair and tail
XMt   tail ibn  avdd avdd sg13_hv_pmos w=340u l=1u   ng=34  $ 370 uA tail, Vdsat 0.2 V
XMi1  fn   inp  tail tail sg13_hv_pmos w=320u l=0.6u ng=32  $ gm 2.0 mS at 185 uA, large area for 1/f
XMi2  fp   inn  tail tail sg13_hv_pmos w=320u l=0.6u ng=32  $ gm 2.0 mS at 185 uA, large area for 1/f

* sinks, fixed part and CMFB part
XMsn  fn   ibp  avss avss sg13_hv_nmos w=280u l=2u   ng=28  $ 290 uA, l = 2 um for ro and 1/f
XMsp  fp   ibp  avss avss sg13_hv_nmos w=280u l=2u   ng=28  $ 290 uA, l = 2 um for ro and 1/f
XMcn  fn   cmfb avss avss sg13_hv_nmos w=120u l=2u   ng=12  $ 12 of 40 units, CMFB share of the sink
XMcp  fp   cmfb avss avss sg13_hv_nmos w=120u l=2u   ng=12  $ 12 of 40 units, CMFB share of the sink

* NMOS cascodes
XMkn  outn vcn  fn   avss sg13_hv_nmos w=120u l=1.2u ng=12  $ 250 uA, gm ro 120, Vdsat 0.2 V
XMkp  outp vcn  fp   avss sg13_hv_nmos w=120u l=1.2u ng=12  $ 250 uA, gm ro 120, Vdsat 0.2 V

* PMOS sources and cascodes
XMun  un   ibn  avdd avdd sg13_hv_pmos w=230u l=1u   ng=23  $ 250 uA source, Vdsat 0.2 V
XMup  up   ibn  avdd avdd sg13_hv_pmos w=230u l=1u   ng=23  $ 250 uA source, Vdsat 0.2 V
XMvn  outn vcp  un   avdd sg13_hv_pmos w=120u l=0.5u ng=12  $ 250 uA cascode, Vdsat 0.2 V
XMvp  outp vcp  up   avdd sg13_hv_pmos w=120u l=0.5u ng=12  $ 250 uA cascode, Vdsat 0.2 V

.ends ota1_core

* ---------------------------------------------------------------- common-mode feedback
* The sampling capacitors sit across the sense capacitors in phase 1, the
* lighter phase of the first integrator, and are charged to vcm - vbn in
* phase 2. The loop settles with the output common mode at vcm plus the
* offset of cmfb from vbn (about 13 mV at typical).
.subckt ota1_cmfb avdd avss outp outn cmfb vbn vcm p1 p1b p2 p2b

* sense capacitors
XCcp  cmfb outp cap_cmim w=14u  l=14u                      $ 0.3 pF against 1.3 pF of sink gates
XCcn  cmfb outn cap_cmim w=14u  l=14u                      $ 0.3 pF

* sampling capacitors
XCsp  sbp  stp  cap_cmim w=8u   l=8u                       $ 0.1 pF, a third of Cc
XCsn  sbn  stn  cap_cmim w=8u   l=8u                       $ 0.1 pF

* phase 1, across the sense capacitors
XM1pn outp p1   stp  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small switch, Cs time constant about 1 ns
XM1pp outp p1b  stp  avdd sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ 2 x nmos, passes high outputs
XM1nn outn p1   stn  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small switch, Cs time constant about 1 ns
XM1np outn p1b  stn  avdd sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ 2 x nmos, passes high outputs
XM1bp cmfb p1   sbp  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ NMOS only, node near 0.8 V
XM1bn cmfb p1   sbn  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ NMOS only, node near 0.8 V

* phase 2, charged to vcm and vbn
XM2pn vcm  p2   stp  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small switch, Cs time constant about 1 ns
XM2pp vcm  p2b  stp  avdd sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ 2 x nmos, low Ron at 1.5 V
XM2nn vcm  p2   stn  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ small switch, Cs time constant about 1 ns
XM2np vcm  p2b  stn  avdd sg13_hv_pmos w=1.2u l=0.4u  ng=1  $ 2 x nmos, low Ron at 1.5 V
XM2bp vbn  p2   sbp  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ NMOS only, node near 0.8 V
XM2bn vbn  p2   sbn  avss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ NMOS only, node near 0.8 V

.ends ota1_cmfb

* ---------------------------------------------------------------- OTA
.subckt ota1 avdd avss inp inn outp outn vcm p1 p1b p2 p2b ibn ibp
Xcore avdd avss inp inn outp outn cmfb ibn ibp ota1_core
Xcmfb avdd avss outp outn cmfb ibp vcm p1 p1b p2 p2b ota1_cmfb
.ends ota1
