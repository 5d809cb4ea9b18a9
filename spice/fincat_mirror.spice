* fincat_mirror: cascoded PMOS ramp mirror of FINCAT, 1:1, 40 nA out of IOUT onto the ramp node X.
* Wide-swing (low-voltage) cascode: the mirror gates sit on IIN (the input diode node, fed by
* the splitter's IB_RAMP sink); the cascode gates sit on ICASC, set by a composite PMOS stack
* that the splitter's IB_CASC sink (about 33 nA) feeds, so nothing here is self-biased.
*
* Mirror devices M1 (input) and M2 (output): four 0.15u/10u units in series each (0.15u/40u).
*   The long stack keeps them in strong inversion (gm/I about 4.5/V at tt), which sets the
*   ramp-current noise: thermal noise of these two is about 2/3 of the output noise. A fifth
*   unit would lower the noise about 10 % more but leaves the IB_RAMP sink in triode at
*   1.08 V (IIN falls to 0.17 V, the ramp current to 31 nA at slow_hot).
*   Vsg is 0.78 V at tt, up to 0.87 V at ss 1.08 V 85 C: IIN stays >= 0.2 V for the sink.
*   Gate line: 8 x 1.5 um2 of gate, about 0.1 pF, settles from AVDD in a few us on 40 nA.
*   Mismatch: 6 um2 a side, sigma(Vt) about 0.9 mV a device, about 0.6 % of current per pair.
* Cascodes M3, M4: 1u/2u, moderate inversion, need about 0.1 V; they keep IOUT within 0.1 %
*   from 0 to 0.5 V at 1.08 V.
* Cascode bias: MB2 is a copy of the cascode (same Vgs); MB1 (two 0.15u/10u units in series,
*   gate on ICASC, in triode) adds the 0.24 to 0.31 V that the mirror devices get as Vds
*   (enough: the lowest unit of each stack stays saturated).
* EN_A low: IIN (mirror gates) and ICASC (cascode gates) are pulled to AVDD; M2 and M4 are off,
*   no current flows out of IOUT. EN_A high: the pull-ups are off and carry no current.
* 15 MOS instances; each unit is its own instance (own mismatch draw).
*
* Ports: AVDD AVSS IIN ICASC IOUT EN_A (AVSS: substrate tie of the block; no device uses it)
.subckt fincat_mirror AVDD AVSS IIN ICASC IOUT EN_A

* ---- input side: M1 (4 units in series, gate on IIN) and its cascode M3; IIN is the diode node
XM1A N1A IIN AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1B N1B IIN N1A  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1C N1C IIN N1B  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1D ND1 IIN N1C  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM3  IIN ICASC ND1 AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- output side: M2 (same 4 units) and its cascode M4, out on IOUT
XM2A N2A IIN AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2B N2B IIN N2A  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2C N2C IIN N2B  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2D ND2 IIN N2C  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM4  IOUT ICASC ND2 AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- cascode bias on IB_CASC: MB1 (triode drop = mirror Vds) over MB2 (cascode copy, diode)
XMB1A NB0  ICASC AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XMB1B NB   ICASC NB0  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XMB2  ICASC ICASC NB  AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- disable: pull both gate lines to AVDD while EN_A is low (minimum switches)
XMP1 IIN   EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 ICASC EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends fincat_mirror
