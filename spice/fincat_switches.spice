.subckt fincat_switches AVDD AVSS X VR PADA PADB RX RA RB RC PA PB SA SB CA CB

* PADA -SA- NA -PA- X -PB- NB -SB- PADB, NA -CA- NC -CB- NB, Cc from NC to AVSS.
* Every device of path B has the size of its path A twin, so the charge released onto X and
* the off-leakage are alike on both paths. The 40 nA ramp drops microvolts across any switch.

* Leakage and on-resistance set the sizes. At ff, 1.32 V, 85 C an off lv NMOS with 0.4 V
* across leaks about 0.9 nA per um at L = 0.13 um (7.4 nA per um at L = 0.5 um, a strong
* reverse short-channel effect), so every NMOS that is open against a ramp is a stack of two
* L = 0.13 um units. Its leakage stops where the far side sits at Vr: the unit on the ramp then
* has a negative Vgs once the ramp has passed about 50 mV, so it leaks about a tenth of the
* charge it would leak towards 0 V. Idle nodes are therefore held at Vr (Cc by HC, decoded
* here from the controls, and the idle path through its calibration switch) and so are the
* middle nodes of RA and RB (keepers).
* At ss, 1.08 V, -20 C the NMOS is near threshold at 0.4 V (PMOS off), so a unit's
* on-resistance moves by tens of percent with its threshold, and R C of a sensor switch is not
* seen by cal 1. At ff, 1.32 V, 85 C a closed NMOS leaks about 0.8 nA per um2 of gate into its
* channel, 9 % apart between matched devices, and a sensor switch is closed in conversions
* only. SA, SB are sized between the two; CA, CB are wide, since both are closed in every
* cal 1 ramp and their gate leakage is alike in A and B.

* ---- resets ----
* RX: X (Cp about 0.3 pF) to 10 uV needs only R < 100 kOhm. X is reset in every phase, so
* its leakage is common to every ramp.
XMRX1 X   RX RXM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRX2 RXM RX AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* RA, RB: with SA/SB they reset the 3.8 pF sensor side (tau about 50 ns at ss/-20 C). While
* open, the lower middle node is kept at Vr by an NMOS driven from a local inverter. A PMOS
* keeper with its gate on RA sees only 0.4 V of Vsg: at ss, -20 C it left the node below 0 V
* for tens of us, and the transient stalled or lost repeatability there.
XMRA1 NA   RA RAM1 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRA2 RAM1 RA RAM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRA3 RAM  RA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRAK RAM  RAN VR  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRAI1 RAN RA AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRAI2 RAN RA AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRB1 NB   RB RBM1 AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRB2 RBM1 RB RBM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRB3 RBM  RB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRBK RBM  RBN VR  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRBI1 RBN RB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRBI2 RBN RB AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
* RC: Cc (2 pF) to 10 uV within 1 us, tau about 20 ns at ss/-20 C. Open only in calibration,
* where it is alike in the A and B ramps.
XMRC1 NC  RC RCM  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRC2 RCM RC AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- path switches X - NA, X - NB ----
* carry the 40 nA ramp; the lag of PA against PB is seen by cal 1 but for the sensor's
* excess over Cc and the nodes (about 0.2 pF at x = 0), so they stay small. The PMOS (gate at AVDD when open)
* leaks about 5 pA from its well.
XMPAN1 X   PA  PAM AVSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPAN2 PAM PA  NA  AVSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPAP  X   PAN NA  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPBN1 X   PB  PBM AVSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPBN2 PBM PB  NB  AVSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPBP  X   PBN NB  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- sensor switches NA - PADA, NB - PADB, at the pad ends ----
* Closed only in their own path's conversion and reset; open in calibration, when NA and NB
* both ramp, so their leakage is alike in the cal 1 A and B ramps and no stack is needed.
* One 0.9 um NMOS: about 13 kOhm at 0.4 V at ss, -20 C, 1.1 fF on the pad with the PMOS.
XMSAN  PADA SA  NA   AVSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMSAP  PADA SAN NA  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSBN  PADB SB  NB   AVSS sg13_lv_nmos w=0.9u l=0.13u ng=1
XMSBP  PADB SBN NB  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- calibration switches NA - NC, NB - NC ----
* Both closed in every cal 1 ramp, so NA, NC and NB ramp together and neither leaks. In a
* conversion the idle path's switch is closed and the selected one is open against NC at Vr.
XMCAN1 NA  CA  CAM AVSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCAN2 CAM CA  NC  AVSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCAP  NA  CAN NC  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCBN1 NB  CB  CBM AVSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCBN2 CBM CB  NC  AVSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMCBP  NB  CBN NC  AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* ---- hold of Cc at Vr ----
* HC = NOR(RC, CA.CB): NC is idle in every conversion, when exactly one of CA, CB is closed,
* so the idle path's node sits on NC at Vr too. An NMOS with its gate at AVDD passes 0.4 V;
* the hold settles NC within the first 1 us reset and then holds it against leakage.
XMHCN1 NC  HC  HCM AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHCN2 HCM HC  VR  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* AOI21 from AVDD
XMHCD1 HC  RC  AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHCD2 HC  CA  HCD  AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHCD3 HCD CB  AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHCU1 HCU RC  AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMHCU2 HC  CA  HCU  AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMHCU3 HC  CB  HCU  AVDD sg13_lv_pmos w=0.6u l=0.13u ng=1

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
