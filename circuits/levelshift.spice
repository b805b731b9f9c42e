* ------------------------------------------------------------------------------
* levelshift.spice  bitstream down-shifters and trim up-shifters
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* down-shifter, avdd to dvdd
* ------------------------------------------------------------------------------

* The avdd inverter restores the polarity that the dvdd inverter takes away,
* and keeps the long output wire off the comparator and clock lines.
.subckt levelshift_down in out avdd avss dvdd dvss
xan  inb in  avss avss sg13_hv_nmos w=0.5u l=0.45u  $ light load on the source line
xap  inb in  avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ light load on the source line
xdn  mid inb dvss dvss sg13_hv_nmos w=0.5u l=0.45u  $ 3.3 V gate drive, strong
xdp  mid inb dvdd dvdd sg13_hv_pmos w=2u   l=0.4u   $ only 1.08 V gate drive at the cold corner
xbuf out mid dvdd dvss sg13g2_buf_1
.ends levelshift_down

* ------------------------------------------------------------------------------
* up-shifter, dvdd to avdd
* ------------------------------------------------------------------------------

.subckt levelshift_up in out outb avdd avss dvdd dvss
xin  inb in  dvss dvss sg13_hv_nmos w=1u   l=0.45u  $ local complement of the dvdd input
xip  inb in  dvdd dvdd sg13_hv_pmos w=2u   l=0.4u   $ local complement of the dvdd input
xln  nb  in  avss avss sg13_hv_nmos w=2u   l=0.45u  $ 1.08 V gate drive must beat the PMOS
xlnb n   inb avss avss sg13_hv_nmos w=2u   l=0.45u  $ 1.08 V gate drive must beat the PMOS
xlp  nb  n   avdd avdd sg13_hv_pmos w=0.3u l=3u     $ long and weak, about a fifth of the NMOS
xlpb n   nb  avdd avdd sg13_hv_pmos w=0.3u l=3u     $ long and weak, about a fifth of the NMOS
xon  out  nb avss avss sg13_hv_nmos w=0.5u l=0.45u  $ output buffer, 50 fF
xop  out  nb avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ output buffer, 50 fF
xonb outb n  avss avss sg13_hv_nmos w=0.5u l=0.45u  $ output buffer, 50 fF
xopb outb n  avdd avdd sg13_hv_pmos w=1u   l=0.4u   $ output buffer, 50 fF
.ends levelshift_up

* ------------------------------------------------------------------------------
* levelshift
* ------------------------------------------------------------------------------

.subckt levelshift avdd avss dvdd dvss d bclk bitstream bit_clk
+ trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 chop_in
+ trim4 trim4b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b chop chopb

* bitstream and its clock
xbit  d    bitstream avdd avss dvdd dvss levelshift_down
xclk  bclk bit_clk   avdd avss dvdd dvss levelshift_down

* static trim and chopper controls
xtrim4 trim_in4 trim4 trim4b avdd avss dvdd dvss levelshift_up
xtrim3 trim_in3 trim3 trim3b avdd avss dvdd dvss levelshift_up
xtrim2 trim_in2 trim2 trim2b avdd avss dvdd dvss levelshift_up
xtrim1 trim_in1 trim1 trim1b avdd avss dvdd dvss levelshift_up
xtrim0 trim_in0 trim0 trim0b avdd avss dvdd dvss levelshift_up
xchop  chop_in  chop  chopb  avdd avss dvdd dvss levelshift_up

.ends levelshift
