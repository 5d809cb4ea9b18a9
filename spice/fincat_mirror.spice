.subckt fincat_mirror AVDD AVSS IIN ICASC IOUT EN_A

* Wide-swing cascode. The cascode gates sit on ICASC, fed by the splitter's IB_CASC leg, so
* nothing here is self-biased. AVSS is only the block's substrate tie.

* ---- input side: M1 and its cascode M3 ----
* M1, M2: four 0.15u/10u units in series (0.15u/40u), strong inversion (gm/I about 4.5/V at
* tt), which sets the ramp-current noise. A fifth unit would lower it 10 % more but leaves
* the IB_RAMP sink in triode at 1.08 V (IIN 0.17 V, 31 nA at slow_hot). 6 um2 a side gives
* about 0.6 % of current mismatch per pair.
XM1A N1A IIN AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1B N1B IIN N1A  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1C N1C IIN N1B  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM1D ND1 IIN N1C  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM3  IIN ICASC ND1 AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- output side: M2 and its cascode M4 ----
* M3, M4: 1u/2u, moderate inversion, about 0.1 V of headroom; IOUT within 0.1 % from 0 to
* 0.5 V at 1.08 V
XM2A N2A IIN AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2B N2B IIN N2A  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2C N2C IIN N2B  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM2D ND2 IIN N2C  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XM4  IOUT ICASC ND2 AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- cascode bias ----
* MB2 copies the cascode; MB1, in triode, adds the 0.24 to 0.31 V that M1 and M2 get as Vds
XMB1A NB0  ICASC AVDD AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XMB1B NB   ICASC NB0  AVDD sg13_lv_pmos w=0.15u l=10u ng=1
XMB2  ICASC ICASC NB  AVDD sg13_lv_pmos w=1u l=2u ng=1

* ---- disable ----
XMP1 IIN   EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP2 ICASC EN_A AVDD AVDD sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends fincat_mirror
