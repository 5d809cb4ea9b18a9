.subckt fincat_switches AVDD AVSS X PADA PADB RX RA RB RC PA PB SA SB CA CB

* PADA -SA- NA -PA- X -PB- NB -SB- PADB, NA -CA- NC -CB- NB, Cc from NC to AVSS.
* Every device of path B has the size of its path A twin, so the charge released onto X and
* the off-leakage are alike on both paths. The 40 nA ramp drops microvolts across any switch.

* Leakage sets the sizes. In this kit the lv NMOS has a strong reverse short-channel
* effect: at ff, 1.32 V, 85 C and 0.4 V across, an off device leaks about 0.86 nA per um
* at L = 0.13 um but 7.4 nA per um at L = 0.5 um, and below W = 0.2 um the narrow-width
* effect raises it again (0.31 nA at W = 0.15 um, 0.27 nA at W = 0.3 um). So every NMOS
* that can see 0.4 V while open is a stack of two W = 0.3 um, L = 0.13 um units
* (0.11 nA, a third of one unit), and is no wider: even the sensor reset (SA + RA, four
* units in series) settles 3.8 pF to 10 uV in 0.57 us at ss, 1.08 V, -20 C (0.65 us at 85 C).
* Small devices also keep X, the pads and the released charge small.

* ---- resets ----
* RX: X (Cp about 0.3 pF) to 10 uV needs only R < 100 kOhm.
XMRX1 X   RX RXM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRX2 RXM RX AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* RA, RB: with SA/SB they reset the 3.8 pF sensor side (tau about 50 ns at ss/-20 C).
XMRA1 NA  RA RAM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRA2 RAM RA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRB1 NB  RB RBM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRB2 RBM RB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* RC: Cc (2 pF) to 10 uV within 1 us, tau about 20 ns at ss/-20 C.
XMRC1 NC  RC RCM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRC2 RCM RC AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- path switches X - NA, X - NB (carry the 40 nA ramp only) ----
* the unselected one has the full ramp across it: NMOS stack; the PMOS (gate at AVDD when
* open) leaks about 1 pA, one unit of the same W and L.
XMPAN1 X   PA  PAM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAN2 PAM PA  NA  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAP  X   PAN NA  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPBN1 X   PB  PBM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPBN2 PBM PB  NB  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPBP  X   PBN NB  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- sensor switches NA - PADA, NB - PADB, at the pad ends ----
* open in a calibration phase with the ramp on NA and the pad at 0 V: NMOS stack. Only
* the pad-side unit and the PMOS touch the pad: two 0.3 um drains, about 1 fF with their
* overlaps and 1.6 fF drawn with the pad wire, under the 5 fF allowed on the pad side.
XMSAN1 PADA SA  SAM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSAN2 SAM  SA  NA  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSAP  PADA SAN NA  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSBN1 PADB SB  SBM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSBN2 SBM  SB  NB  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSBP  PADB SBN NB  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- calibration switches NA - NC, NB - NC ----
* carry the 40 nA calibration ramp; open with 0.4 V across in every conversion: stack.
XMCAN1 NA  CA  CAM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCAN2 CAM CA  NC  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCAP  NA  CAN NC  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCBN1 NB  CB  CBM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCBN2 CBM CB  NC  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCBP  NB  CBN NC  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- local inverters for the PMOS gates, from AVDD (minimum devices: they drive about
* 1 fF each) ----
XMPAI1 PAN PA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPAI2 PAN PA AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPBI1 PBN PB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPBI2 PBN PB AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSAI1 SAN SA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSAI2 SAN SA AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSBI1 SBN SB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSBI2 SBN SB AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCAI1 CAN CA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCAI2 CAN CA AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBI1 CBN CB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMCBI2 CBN CB AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---- calibration capacitor ----
* Cc = 2 pF: one MIM plate of 36.5 um x 36.5 um (about 1.5 fF/um2); top plate (PLUS) on
* NC, bottom plate to AVSS. Common to both paths, so its value and mismatch cancel in
* delta; drawn centred between path A and path B.
XCC NC AVSS cap_cmim w=36.5u l=36.5u

.ends fincat_switches
