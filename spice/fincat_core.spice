.include fincat_bias.spice
.include fincat_mirror.spice
.include fincat_switches.spice
.include fincat_comparator.spice

.subckt fincat_core AVDD AVSS IREF VR PADA PADB RX RA RB RC PA PB SA SB CA CB EN_A CMP
Xbias AVDD AVSS IREF EN_A ib_ramp ib_casc ib_cmp fincat_bias
Xmir  AVDD AVSS ib_ramp ib_casc X EN_A fincat_mirror
Xsw   AVDD AVSS X VR PADA PADB RX RA RB RC PA PB SA SB CA CB fincat_switches
Xcmp  AVDD AVSS X VR ib_cmp EN_A CMP fincat_comparator

.ends fincat_core
