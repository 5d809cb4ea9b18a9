.include fincat_bias.spice
.include fincat_mirror.spice
.include fincat_switches.spice
.include fincat_comparator.spice

.subckt fincat_core AVDD AVSS IREF VR PADA PADB RX RA RB RC PA PB SA SB CA CB EN_A CMP
Xbias AVDD AVSS IREF EN_A ib_ramp ib_casc ib_cmp fincat_bias
Xmir  AVDD AVSS ib_ramp ib_casc X EN_A fincat_mirror
Xsw   AVDD AVSS X VR PADA PADB RX RA RB RC PA PB SA SB CA CB fincat_switches
Xcmp  AVDD AVSS X VR ib_cmp EN_A CMP fincat_comparator

* ---- wire loads ----
* Estimates between the drawn blocks, at about 0.1 fF/um on Metal2 to AVSS
Cw_x      X      AVSS 15f   $ ramp node: mirror to switch matrix to comparator, about 150 um
Cw_vr     VR     AVSS 10f   $ Vr from its pin to the comparator, about 100 um
Cw_pada   PADA   AVSS 1f    $ SA sits at the pad edge (DR-9): about 10 um of pad-side wire
Cw_padb   PADB   AVSS 1f    $ mirror image of PADA
Cw_ramp   ib_ramp AVSS 5f   $ bias leg to the mirror, about 50 um
Cw_casc   ib_casc AVSS 5f
Cw_cmp    ib_cmp AVSS 5f
Cw_out    CMP    AVSS 3f    $ comparator to the buffer at the core edge
Cw_ena    EN_A   AVSS 10f   $ the enable runs to all blocks, about 100 um
.ends fincat_core
