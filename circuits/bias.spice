* ------------------------------------------------------------------------------
* bias.spice  constant-gm current reference with start-up
* ------------------------------------------------------------------------------

.subckt bias avdd avss ib1n ib1p ib2n ib2p

* ---------------------------------------------------------------- core
* The reference is centred near 11.1 uA at typical, because the constant-gm
* current falls about 23 % from typical to the cold corner. Every locked
* corner then stays within 16 % of 10 uA. With bcs passives at 85 C, beyond
* the locked corners, it runs 47 to 57 % high.
XMn1   nb   nb   avss avss sg13_hv_nmos w=4u   l=4u   ng=4  $ core diode, long l for mirror accuracy
XMn2   pb   nb   nr   avss sg13_hv_nmos w=16u  l=4u   ng=16 $ K = 4 in 1 um fingers as Mn1, so gm of Mn1 is 1/R
XRr    nr   avss avss rppd w=1u l=70.8u b=0                 $ 18.3 kohm, 11.1 uA at typical
XMp1   pb   pb   avdd avdd sg13_hv_pmos w=12u  l=4u   ng=4  $ core mirror diode, Vdsat 0.25 V
XMp2   nb   pb   avdd avdd sg13_hv_pmos w=12u  l=4u   ng=4  $ core mirror, matched to Mp1

* ---------------------------------------------------------------- start-up
* While the core carries no current, st is pulled high and Mkick pulls the
* PMOS gate line down. Once nb rises, Mst holds st near avss.
XMpu1  st1  avss avdd avdd sg13_hv_pmos w=0.3u l=10u  ng=1  $ weak pull-up, under 1 uA
XMpu2  st   avss st1  avdd sg13_hv_pmos w=0.3u l=10u  ng=1  $ second of the stacked pull-up
XMst   st   nb   avss avss sg13_hv_nmos w=4u   l=4u   ng=4  $ 10 uA capacity against the pull-up
XMkick pb   st   avss avss sg13_hv_nmos w=0.3u l=1u   ng=1  $ small, only has to leave zero current

* ---------------------------------------------------------------- outputs
XMo1n  ib1n nb   avss avss sg13_hv_nmos w=4u   l=4u   ng=4  $ 10 uA sink to ota1, copy of Mn1
XMo2n  ib2n nb   avss avss sg13_hv_nmos w=4u   l=4u   ng=4  $ 10 uA sink to ota2, copy of Mn1
XMo1p  ib1p pb   avdd avdd sg13_hv_pmos w=12u  l=4u   ng=4  $ 10 uA source to ota1, copy of Mp1
XMo2p  ib2p pb   avdd avdd sg13_hv_pmos w=12u  l=4u   ng=4  $ 10 uA source to ota2, copy of Mp1

.ends bias
