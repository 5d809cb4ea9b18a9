* ---- one copy: the comparator as fincat_core wires it, with its own bias, VR network and load
.subckt td_copy avdd dvdd en inp cmpb
Iref avdd iref {iref}
Rref avdd iref 100meg
Cref iref 0 1p
Vvr vr_src 0 {vr}
Rvr vr_src vr 10k
Cvr vr 0 10p
Xbias avdd 0 iref en avdd avdd ib_cmp fincat_bias
Xcmp avdd 0 inp vr ib_cmp en cmp fincat_comparator
Cw_x   inp    0 15f
Cw_vr  vr     0 10f
Cw_cmp ib_cmp 0 5f
Cw_out cmp    0 3f
Xbuf cmpb cmp dvdd 0 sg13g2_buf_1
.ends td_copy

* ---- ramps: 40 nA into a capacitor, as the mirror charges X
* Each ramp node is held at its start voltage by an ideal switch until 1 us. The slow ramps
* start 10 us below the crossing instead of at 0 V: the comparator is saturated long before,
* and the run stays short.
.param iramp=40n t0=1u
.model hold sw vt=0.5 vh=0 ron=1 roff=1e13
Vhold hold_ctl 0 pwl(0 1 {t0} 1 {t0+100p} 0)

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Ven en 0 {vdd}

Cr1 inp1 0 8p
Vs1 vs1 0 0.35
Sh1 inp1 vs1 hold_ctl 0 hold
Ir1 avdd inp1 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X1 avdd dvdd en inp1 cmpb1 td_copy

Cr2 inp2 0 4p
Vs2 vs2 0 0.3
Sh2 inp2 vs2 hold_ctl 0 hold
Ir2 avdd inp2 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X2 avdd dvdd en inp2 cmpb2 td_copy

Cr3 inp3 0 2p
Vs3 vs3 0 0.2
Sh3 inp3 vs3 hold_ctl 0 hold
Ir3 avdd inp3 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X3 avdd dvdd en inp3 cmpb3 td_copy

Cr4 inp4 0 0.8p
Vs4 vs4 0 0
Sh4 inp4 vs4 hold_ctl 0 hold
Ir4 avdd inp4 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X4 avdd dvdd en inp4 cmpb4 td_copy

Cr5 inp5 0 0.25p
Vs5 vs5 0 0
Sh5 inp5 vs5 hold_ctl 0 hold
Ir5 avdd inp5 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X5 avdd dvdd en inp5 cmpb5 td_copy

Cr6 inp6 0 80f
Vs6 vs6 0 0
Sh6 inp6 vs6 hold_ctl 0 hold
Ir6 avdd inp6 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X6 avdd dvdd en inp6 cmpb6 td_copy

Cr7 inp7 0 20f
Vs7 vs7 0 0
Sh7 inp7 vs7 hold_ctl 0 hold
Ir7 avdd inp7 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X7 avdd dvdd en inp7 cmpb7 td_copy

Vs8 vs8 0 0
Sh8 inp8 vs8 hold_ctl 0 hold
Ir8 avdd inp8 pwl(0 0 {t0} 0 {t0+100p} {iramp})
X8 avdd dvdd en inp8 cmpb8 td_copy

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(inp1) v(cmpb1) v(inp2) v(cmpb2) v(inp3) v(cmpb3) v(inp4) v(cmpb4) v(inp5) v(cmpb5) v(inp6) v(cmpb6) v(inp7) v(cmpb7) v(inp8) v(cmpb8)
tran 10n 13u 0 20n
wrdata comparator.txt v(inp1) v(cmpb1) v(inp2) v(cmpb2) v(inp3) v(cmpb3) v(inp4) v(cmpb4) v(inp5) v(cmpb5) v(inp6) v(cmpb6) v(inp7) v(cmpb7) v(inp8) v(cmpb8)
rusage time
.endc
