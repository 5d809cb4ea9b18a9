* ---- ramps at X through path A, one whole core a slope
* Each core holds PA and SA closed and its other switches open, so X follows PADA, which a
* source drives: held at its start voltage until 1 us, then a ramp of the given slope. The
* mirror's 40 nA flows into the source. The slow ramps start 10 us below the crossing instead
* of at 0 V: the comparator is saturated long before, and the run stays short. The delay is
* read from X itself against CMP.
.param t0=1u

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Ven en 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vvr vr_src 0 {vr}
Rvr vr_src vr 10k
Cvr vr 0 10p

Iref1 avdd iref1 {iref}
Rref1 avdd iref1 100meg
Cref1 iref1 0 1p
Vp1 pad1a 0 pwl(0 0.35 {t0} 0.35 13u 0.41)
Xc1 avdd 0 iref1 vr pad1a pad1b lo lo hi hi hi lo hi lo lo lo en cmp1 fincat_core
Cpb1 pad1b 0 0.5p
Xbuf1 cmpb1 cmp1 dvdd 0 sg13g2_buf_1

Iref2 avdd iref2 {iref}
Rref2 avdd iref2 100meg
Cref2 iref2 0 1p
Vp2 pad2a 0 pwl(0 0.3 {t0} 0.3 13u 0.42)
Xc2 avdd 0 iref2 vr pad2a pad2b lo lo hi hi hi lo hi lo lo lo en cmp2 fincat_core
Cpb2 pad2b 0 0.5p
Xbuf2 cmpb2 cmp2 dvdd 0 sg13g2_buf_1

Iref3 avdd iref3 {iref}
Rref3 avdd iref3 100meg
Cref3 iref3 0 1p
Vp3 pad3a 0 pwl(0 0.2 {t0} 0.2 13u 0.44)
Xc3 avdd 0 iref3 vr pad3a pad3b lo lo hi hi hi lo hi lo lo lo en cmp3 fincat_core
Cpb3 pad3b 0 0.5p
Xbuf3 cmpb3 cmp3 dvdd 0 sg13g2_buf_1

Iref4 avdd iref4 {iref}
Rref4 avdd iref4 100meg
Cref4 iref4 0 1p
Vp4 pad4a 0 pwl(0 0 {t0} 0 13u 0.6)
Xc4 avdd 0 iref4 vr pad4a pad4b lo lo hi hi hi lo hi lo lo lo en cmp4 fincat_core
Cpb4 pad4b 0 0.5p
Xbuf4 cmpb4 cmp4 dvdd 0 sg13g2_buf_1

Iref5 avdd iref5 {iref}
Rref5 avdd iref5 100meg
Cref5 iref5 0 1p
Vp5 pad5a 0 pwl(0 0 {t0} 0 13u 1.92)
Xc5 avdd 0 iref5 vr pad5a pad5b lo lo hi hi hi lo hi lo lo lo en cmp5 fincat_core
Cpb5 pad5b 0 0.5p
Xbuf5 cmpb5 cmp5 dvdd 0 sg13g2_buf_1

Iref6 avdd iref6 {iref}
Rref6 avdd iref6 100meg
Cref6 iref6 0 1p
Vp6 pad6a 0 pwl(0 0 {t0} 0 13u 6)
Xc6 avdd 0 iref6 vr pad6a pad6b lo lo hi hi hi lo hi lo lo lo en cmp6 fincat_core
Cpb6 pad6b 0 0.5p
Xbuf6 cmpb6 cmp6 dvdd 0 sg13g2_buf_1

Iref7 avdd iref7 {iref}
Rref7 avdd iref7 100meg
Cref7 iref7 0 1p
Vp7 pad7a 0 pwl(0 0 {t0} 0 13u 13.2)
Xc7 avdd 0 iref7 vr pad7a pad7b lo lo hi hi hi lo hi lo lo lo en cmp7 fincat_core
Cpb7 pad7b 0 0.5p
Xbuf7 cmpb7 cmp7 dvdd 0 sg13g2_buf_1

Iref8 avdd iref8 {iref}
Rref8 avdd iref8 100meg
Cref8 iref8 0 1p
Vp8 pad8a 0 pwl(0 0 {t0} 0 13u 15.6)
Xc8 avdd 0 iref8 vr pad8a pad8b lo lo hi hi hi lo hi lo lo lo en cmp8 fincat_core
Cpb8 pad8b 0 0.5p
Xbuf8 cmpb8 cmp8 dvdd 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xc1.x) v(cmpb1) v(xc2.x) v(cmpb2) v(xc3.x) v(cmpb3) v(xc4.x) v(cmpb4) v(xc5.x) v(cmpb5) v(xc6.x) v(cmpb6) v(xc7.x) v(cmpb7) v(xc8.x) v(cmpb8)
tran 10n 13u 0 20n
wrdata comparator.txt v(xc1.x) v(cmpb1) v(xc2.x) v(cmpb2) v(xc3.x) v(cmpb3) v(xc4.x) v(cmpb4) v(xc5.x) v(cmpb5) v(xc6.x) v(cmpb6) v(xc7.x) v(cmpb7) v(xc8.x) v(cmpb8)
rusage time
.endc
