.subckt fincat_comparator AVDD AVSS INP INM IBIAS EN_A OUT

* ---- enable logic: ENB for the N1 clamp; rail-to-rail input, no static current ----
XMEI_P ENB EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEI_N ENB EN_A AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- bias: diode on IBIAS, gate line PG shared by the unit copies ----
* Unit W/L = 2u/2u: moderate inversion at 250 nA (Vsd,sat about 0.12 V) so the tail keeps its
* headroom at 1.08 V, -20 C with INM = 0.4 V; L = 2u for output resistance and matching.
XMB0 IBIAS PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
* The diode's gate-drain short is an NMOS switch carrying no DC current (gate line only);
* EN_A low opens it, so the IBIAS leg cannot pull PG down.
XMEN_D IBIAS EN_A PG AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* EN_A low: PG to AVDD cuts every copy (tail, second stage).
XMEN_P PG EN_A AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- tail: 8 unit copies in parallel, 2 uA; 1 uA a side puts the pair's thermal noise,
* with the load's, near 62 uV rms from 10 kHz to 1 MHz at tt ----
XMT1 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT2 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT3 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT4 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT5 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT6 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT7 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMT8 TAIL PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1

* ---- input pair, n-wells tied to the tail (no body effect: the common-mode range reaches
* 0.4 V at 1.08 V cold). W/L = 6u/0.8u a side: weak inversion at 1 uA a side for gm/I and a
* low Vsg; 4.8 um2 of gate: about the most 1/f area for which INP stays under 50 fF at 0 V,
* where M1 carries the whole tail near triode (about 10 to 15 fF near the crossing).
* Each side is two 3u/0.8u units, drawn ABBA in one n-well of their own ----
XM1A D1 INP TAIL TAIL sg13_lv_pmos w=3u l=0.8u ng=1
XM2A N1 INM TAIL TAIL sg13_lv_pmos w=3u l=0.8u ng=1
XM2B N1 INM TAIL TAIL sg13_lv_pmos w=3u l=0.8u ng=1
XM1B D1 INP TAIL TAIL sg13_lv_pmos w=3u l=0.8u ng=1

* ---- NMOS mirror load, W/L = 1.4u/6u a side at 1 uA: strong inversion so its gm (and
* noise) stays well under the pair's; its Vgs leaves M1, M2 saturated at 1.08 V near the
* crossing. Each side is two 0.7u/6u units, drawn ABBA, the unit of MN5 ----
XM3A D1 D1 AVSS AVSS sg13_lv_nmos w=0.7u l=6u ng=1
XM4A N1 D1 AVSS AVSS sg13_lv_nmos w=0.7u l=6u ng=1
XM4B N1 D1 AVSS AVSS sg13_lv_nmos w=0.7u l=6u ng=1
XM3B D1 D1 AVSS AVSS sg13_lv_nmos w=0.7u l=6u ng=1
* EN_A low: N1 clamped to AVSS so MN5 stays off.
XMEN_N N1 ENB AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* ---- second stage: MN5 at the current density of M3 (0.5 uA in W/L 0.7u/6u against
* 1 uA in 1.4u/6u), so N1 balances at Vgs(M3) and the systematic offset is near zero;
* 2 unit PMOS loads give 0.5 uA ----
XMN5 N2 N1 AVSS AVSS sg13_lv_nmos w=0.7u l=6u ng=1
XMP6 N2 PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
XMP7 N2 PG AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1
* Speed is set on purpose: the crossing sees the input noise up to about 1/(2 td), so td at
* 10 mV/us is held near 0.4 us, under the 0.5 us budget at every corner.
* Miller capacitor, cap_cmim 4u x 4u (about 24 fF, multiplied by the second stage's gain at
* N1): sets td(10 mV/us) near 0.4 us, i.e. the noise band; td(10) - td(130) stays under
* 0.3 us. Top plate on the high-impedance N1, bottom plate on the driven N2.
XCM N1 N2 cap_cmim w=4u l=4u
* EN_A low: N2 to AVDD, so OUT is low.
XMEN_O N2 EN_A AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- output inverter: N2 swings rail to rail, so no static current; drives one
* sg13g2_buf_1 (about 3 fF) ----
XMOP OUT N2 AVDD AVDD sg13_lv_pmos w=1u l=0.13u ng=1
XMON OUT N2 AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends fincat_comparator
