.subckt fincat_bias AVDD AVSS IREF EN_A IB_RAMP IB_CASC IB_CMP

* Unit: sg13_lv_nmos 0.15u/10u, the lowest W/L of the model range. At 200 nA a unit it stays in
* strong inversion (gm/I about 7/V at tt), so the IB_RAMP leg, copied 1:1 into the ramp, adds
* as little current noise as the headroom at IIN allows. Every unit is its own instance, to
* draw its own mismatch.

* ---- enable: local inverter for the NG pull-down (minimum devices, no current when static)
XMEI_N ENB EN_A AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEI_P ENB EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* diode switch: closes IREF to NG when on; carries no DC current, only NG's charge.
* W=1u so it conducts well even at 1.08 V, -20 C with its source near 0.5 V.
XMSW IREF EN_A NG AVSS sg13_lv_nmos w=1u l=0.13u ng=1
* NG pull-down when off
XMPD NG ENB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* IREF clamp when off: the 1 uA bench current flows back into AVDD
XMCL IREF EN_A AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- reference diode: 5 units in parallel, 200 nA each
XMD1 IREF NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMD2 IREF NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMD3 IREF NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMD4 IREF NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMD5 IREF NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1

* ---- IB_RAMP: 5 units in series = 0.15u/50u, 40 nA (drain at the mirror's IIN, about 0.3 V at slow_cold)
XMR1 IB_RAMP NG NR1 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMR2 NR1     NG NR2 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMR3 NR2     NG NR3 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMR4 NR3     NG NR4 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMR5 NR4     NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1

* ---- IB_CASC: 6 units in series = 0.15u/60u, 33 nA (keeps the mirror at <= 0.12 uA in all)
XMC1 IB_CASC NG NC1 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMC2 NC1     NG NC2 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMC3 NC2     NG NC3 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMC4 NC3     NG NC4 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMC5 NC4     NG NC5 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMC6 NC5     NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1

* ---- IB_CMP: one unit (200 nA) beside 4 units in series (50 nA) = 250 nA
XMB0 IB_CMP NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB1 IB_CMP NG NB1 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB2 NB1    NG NB2 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB3 NB2    NG NB3 AVSS sg13_lv_nmos w=0.15u l=10u ng=1
XMB4 NB3    NG AVSS AVSS sg13_lv_nmos w=0.15u l=10u ng=1

.ends fincat_bias
