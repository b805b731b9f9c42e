* ------------------------------------------------------------------------------
* ota2.spice  second-integrator folded-cascode OTA
* ------------------------------------------------------------------------------

* Currents scale from the 10 uA inputs in units of one finger (10 um PMOS at
* l = 1 um, 10 um NMOS at l = 2 um). Tail 8 units, each PMOS source 6 and
* each sink 10, so the sinks carry the tail and both sources. The ibp
* diode doubles as the CMFB reference vbn. The sink gate cmfb is a port of
* ota2_core, so a testbench can break the common-mode loop there.

* ---------------------------------------------------------------- amplifier
.subckt ota2_core avdd avss inp inn outp outn cmfb ibn ibp

* bias branches
XMpd  ibn  ibn  avdd avdd sg13_hv_pmos w=10u  l=1u   ng=1   $ PMOS unit diode, 10 uA, Vdsat 0.2 V
XMnd  ibp  ibp  avss avss sg13_hv_nmos w=10u  l=2u   ng=1   $ NMOS unit diode, 10 uA, also vbn
XMpc  vcn  ibn  avdd avdd sg13_hv_pmos w=10u  l=1u   ng=1   $ one unit into the NMOS cascode bias
XMnc  vcn  vcn  avss avss sg13_hv_nmos w=0.5u l=1.4u ng=1   $ weak diode, sink Vds 0.4 V
XMnq  vcp  ibp  avss avss sg13_hv_nmos w=10u  l=2u   ng=1   $ one unit out of the PMOS cascode bias
XMpq  vcp  vcp  avdd avdd sg13_hv_pmos w=1.4u l=1u   ng=1   $ weak diode, source Vds 0.35 V

* input pair and tail
XMt   tail ibn  avdd avdd sg13_hv_pmos w=80u  l=1u   ng=8   $ 87 uA tail, Vdsat 0.2 V
XMi1  fn   inp  tail tail sg13_hv_pmos w=100u l=0.6u ng=10  $ gm 0.53 mS at 44 uA
XMi2  fp   inn  tail tail sg13_hv_pmos w=100u l=0.6u ng=10  $ gm 0.53 mS at 44 uA

* sinks, fixed part and CMFB part
XMsn  fn   ibp  avss avss sg13_hv_nmos w=70u  l=2u   ng=7   $ 76 uA, l = 2 um for ro
XMsp  fp   ibp  avss avss sg13_hv_nmos w=70u  l=2u   ng=7   $ 76 uA, l = 2 um for ro
XMcn  fn   cmfb avss avss sg13_hv_nmos w=30u  l=2u   ng=3   $ 3 of 10 units, CMFB share of the sink
XMcp  fp   cmfb avss avss sg13_hv_nmos w=30u  l=2u   ng=3   $ 3 of 10 units, CMFB share of the sink

* NMOS cascodes
XMkn  outn vcn  fn   avss sg13_hv_nmos w=30u  l=1.2u ng=3   $ 65 uA, same density as in ota1
XMkp  outp vcn  fp   avss sg13_hv_nmos w=30u  l=1.2u ng=3   $ 65 uA, same density as in ota1

* PMOS sources and cascodes
XMun  un   ibn  avdd avdd sg13_hv_pmos w=60u  l=1u   ng=6   $ 65 uA source, Vdsat 0.2 V
XMup  up   ibn  avdd avdd sg13_hv_pmos w=60u  l=1u   ng=6   $ 65 uA source, Vdsat 0.2 V
XMvn  outn vcp  un   avdd sg13_hv_pmos w=30u  l=0.5u ng=3   $ 65 uA cascode, Vdsat 0.2 V
XMvp  outp vcp  up   avdd sg13_hv_pmos w=30u  l=0.5u ng=3   $ 65 uA cascode, Vdsat 0.2 V

.ends ota2_core

* ---------------------------------------------------------------- common-mode feedback
* The sampling capacitors sit across the sense capacitors in phase 1, the
* holding phase of the second integrator, and are charged to vcm - vbn in
* phase 2. The loop settles with the output common mode at vcm plus the
* offset of cmfb from vbn (about 13 mV at typical).
.subckt ota2_cmfb avdd avss outp outn cmfb vbn vcm p1 p1b p2 p2b

* sense capacitors
XCcp  cmfb outp cap_cmim w=10u  l=10u                      $ 0.15 pF against 0.35 pF of sink gates
XCcn  cmfb outn cap_cmim w=10u  l=10u                      $ 0.15 pF

* sampling capacitors
XCsp  sbp  stp  cap_cmim w=7u   l=7u                       $ 75 fF, half of Cc
XCsn  sbn  stn  cap_cmim w=7u   l=7u                       $ 75 fF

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

.ends ota2_cmfb

* ---------------------------------------------------------------- OTA
.subckt ota2 avdd avss inp inn outp outn vcm p1 p1b p2 p2b ibn ibp
Xcore avdd avss inp inn outp outn cmfb ibn ibp ota2_core
Xcmfb avdd avss outp outn cmfb ibp vcm p1 p1b p2 p2b ota2_cmfb
.ends ota2
