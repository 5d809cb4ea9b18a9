.subckt fincat_vernier AVDD AVSS EN CMP KSTART STOP TRIM3 TRIM2 TRIM1 TRIM0 CLKV CLK_S PH

* ---- power gate: thick-oxide header to the gated rail VDDG ----
* Thick-oxide devices leak about 0.01 nA/um at ff hot against 4 nA/um for thin oxide, so the
* always-on inverter and the header keep EN low under 1 nA. The header is wide because its
* gate sees only AVDD.
XENP ENB EN AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XENN ENB EN AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XHDR VDDG ENB AVDD AVDD sg13_hv_pmos w=20u l=0.45u ng=4
* rail decoupling for the ring's switching current; the 0.5 pF MIM capacitor beside the MOS
* one (about 0.13 pF) leaks nothing
XDEC AVSS VDDG AVSS AVSS sg13_lv_nmos w=4u l=4u ng=1
XCDEC VDDG AVSS cap_cmim w=18u l=18u

* ---- start latch: RUNREQ set by CMP or KSTART, reset by STOP or EN low ----
* The latch loses its state with the gated rail, so STOP must be high when EN rises.
XSA SETN CMP KSTART RUNREQ VDDG AVSS sg13g2_nor3_1
XSB RUNREQ SETN STOP ENB VDDG AVSS sg13g2_nor3_1

* ---- stop synchroniser: RUN follows RUNREQ while S3 is high or the ring is stopped ----
* RUNB then rises only while S3 is already pulling F low, so the last G-low half and its
* CLK_S pulse run to nearly full width.
XLAT RUN RUNREQ HOLD EN VDDG AVSS sg13g2_dllrq_1
XRB RUNB RUN VDDG AVSS sg13g2_inv_1
XHO HOLD S3 RUNB STALE VDDG AVSS sg13g2_nor3_1

* ---- stale request: opens the latch once RUNREQ has been low for over one period ----
* A latch left at RUN = 1 with RUNREQ low holds the ring at its mid-rail point, where S3 never
* rises to open the latch (the power-up state of the latch, and a DC solution). The long PMOS
* and its capacitor make STALE rise tens of ns after RUNREQ falls (55 ns at ss cold), well after
* the synchroniser has stopped a running ring. The NMOS pulls it low on a new request while
* RUNB still keeps the latch open.
XSTP STALE RUNREQ VDDG VDDG sg13_lv_pmos w=0.15u l=8u ng=1
XSTN STALE RUNREQ AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSTC VDDG STALE VDDG VDDG sg13_lv_pmos w=2u l=2u ng=1

* ---- ring: F = NOR(S3, RUNB) and four inverters ----
* Gating on F makes the first G edge follow F's own slope, as in every later period. L = 0.8u
* gives a self-loaded stage near 0.4 ns at tt and narrows the spread over the corners.
XFP1 FP RUNB VDDG VDDG sg13_lv_pmos w=0.6u l=0.8u ng=1
XFP2 F S3 FP VDDG sg13_lv_pmos w=0.6u l=0.8u ng=1
XFN1 F S3 AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XFN2 F RUNB AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XGP G F VDDG VDDG sg13_lv_pmos w=0.3u l=0.8u ng=1
XGN G F AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XP1 S1 G VDDG VDDG sg13_lv_pmos w=0.3u l=0.8u ng=1
XN1 S1 G AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XP2 S2 S1 VDDG VDDG sg13_lv_pmos w=0.3u l=0.8u ng=1
XN2 S2 S1 AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1
XP3 S3 S2 VDDG VDDG sg13_lv_pmos w=0.3u l=0.8u ng=1
XN3 S3 S2 AVSS AVSS sg13_lv_nmos w=0.15u l=0.8u ng=1

* ---- trim: binary MOS capacitors on S1, S2 and S3, enabled by TRIM low ----
* Source and drain follow the trim bit, so a disabled capacitor is depleted, never floating.
* The load is split over three nodes because one heavily loaded node does not settle within
* a half period and lengthens the first period. L = 1u keeps the overlap share of a disabled
* unit small, so TRIM = 0 reads above 11.45 ns at ff hot while TRIM = 15 stays under 10 ns at
* ss hot.
XTB0 TB0 TRIM0 VDDG AVSS sg13g2_buf_1
XTB1 TB1 TRIM1 VDDG AVSS sg13g2_buf_1
XTB2 TB2 TRIM2 VDDG AVSS sg13g2_buf_1
XTB3 TB3 TRIM3 VDDG AVSS sg13g2_buf_1
XCS10 TB0 S1 TB0 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCS11 TB1 S1 TB1 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XCS12 TB2 S1 TB2 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4
XCS13 TB3 S1 TB3 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8
XCS20 TB0 S2 TB0 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCS21 TB1 S2 TB1 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XCS22 TB2 S2 TB2 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4
XCS23 TB3 S2 TB3 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8
XCS30 TB0 S3 TB0 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XCS31 TB1 S3 TB1 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=2
XCS32 TB2 S3 TB2 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=4
XCS33 TB3 S3 TB3 AVSS sg13_lv_nmos w=0.15u l=1u ng=1 m=8

* ---- CLK_S: tapped on G, ahead of the trim load, so d0 does not move with TRIM ----
* small long-channel devices limit the crowbar current on the slow ring edge
XCKP CK G VDDG VDDG sg13_lv_pmos w=0.3u l=0.3u ng=1
XCKN CK G AVSS AVSS sg13_lv_nmos w=0.15u l=0.3u ng=1
XCKB CLK_S CK VDDG AVSS sg13g2_buf_1

* ---- phase detector: CLKV sampled on CLK_S rising, held low while the ring is not requested ----
XPH PH CLK_S CLKV RUNREQ VDDG AVSS sg13g2_dfrbpq_1

.ends fincat_vernier
