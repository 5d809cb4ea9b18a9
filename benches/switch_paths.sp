FINCAT switch matrix: what cal 1 sees against what a conversion holds, one copy through four phases
* One copy of fincat_switches runs conversion A, conversion B, cal 1 A and cal 1 B in turn, as
* the controller sequences them, each from a 1 us reset, on a 40 nA bench ramp into X with the
* comparator and mirror as 0.3 pF. The bench sensor is at x = 0 (2 pF, 1 kOhm, 0.5 pF pad).
* Every control reaches the block through its own sg13g2_buf_2 with 100 ps edges.

.include ../spice/fincat_switches.spice

.param iramp=40n
* phase starts (reset on for 1 us, then the ramp), as literals in the measures too; the ramp
* windows hold the slowest corner
.param t1=0.5u t2=38.5u t3=76.5u t4=114.5u
* sensor switches open one clock (10 ns) before the calibration ramps
.param tsop=10n
.param e=100p

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}

* ---- control sources ----
* the controller's patterns: the selected path alone is reset before its ramp; in a
* conversion the other path's calibration switch is closed, so it is idle with Cc at Vr; in cal 1 both
* calibration switches close, so NA, NC and NB ramp together
VRX crx 0 pwl(0 {vdd} {t1+1u} {vdd} {t1+1u+e} 0 {t2} 0 {t2+e} {vdd} {t2+1u} {vdd} {t2+1u+e} 0
+ {t3} 0 {t3+e} {vdd} {t3+1u} {vdd} {t3+1u+e} 0 {t4} 0 {t4+e} {vdd} {t4+1u} {vdd} {t4+1u+e} 0)
VRA cra 0 pwl(0 {vdd} {t1+1u} {vdd} {t1+1u+e} 0 {t3} 0 {t3+e} {vdd} {t3+1u} {vdd} {t3+1u+e} 0
+ {t4} 0 {t4+e} {vdd} {t4+1u} {vdd} {t4+1u+e} 0)
VRB crb 0 pwl(0 {vdd} {t1} {vdd} {t1+e} 0 {t2} 0 {t2+e} {vdd} {t2+1u} {vdd} {t2+1u+e} 0
+ {t3} 0 {t3+e} {vdd} {t3+1u} {vdd} {t3+1u+e} 0 {t4} 0 {t4+e} {vdd} {t4+1u} {vdd} {t4+1u+e} 0)
VRC crc 0 pwl(0 {vdd} {t1} {vdd} {t1+e} 0 {t3} 0 {t3+e} {vdd} {t3+1u} {vdd} {t3+1u+e} 0
+ {t4} 0 {t4+e} {vdd} {t4+1u} {vdd} {t4+1u+e} 0)
VPA cpa 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t2} {vdd} {t2+e} 0 {t3} 0 {t3+e} {vdd} {t4} {vdd} {t4+e} 0)
VPB cpb 0 pwl(0 0 {t2} 0 {t2+e} {vdd} {t3} {vdd} {t3+e} 0 {t4} 0 {t4+e} {vdd})
VSA csa 0 pwl(0 {vdd} {t2} {vdd} {t2+e} 0 {t3} 0 {t3+e} {vdd} {t3+1u-tsop} {vdd}
+ {t3+1u-tsop+e} 0 {t4} 0 {t4+e} {vdd} {t4+1u-tsop} {vdd} {t4+1u-tsop+e} 0)
VSB csb 0 pwl(0 {vdd} {t1} {vdd} {t1+e} 0 {t2} 0 {t2+e} {vdd} {t3+1u-tsop} {vdd}
+ {t3+1u-tsop+e} 0 {t4} 0 {t4+e} {vdd} {t4+1u-tsop} {vdd} {t4+1u-tsop+e} 0)
VCA cca 0 pwl(0 0 {t2} 0 {t2+e} {vdd})
VCB ccb 0 pwl(0 0 {t1} 0 {t1+e} {vdd} {t2} {vdd} {t2+e} 0 {t3} 0 {t3+e} {vdd})

xbrx rx crx dvdd 0 sg13g2_buf_2
xbra ra cra dvdd 0 sg13g2_buf_2
xbrb rb crb dvdd 0 sg13g2_buf_2
xbrc rc crc dvdd 0 sg13g2_buf_2
xbpa pa cpa dvdd 0 sg13g2_buf_2
xbpb pb cpb dvdd 0 sg13g2_buf_2
xbsa sa csa dvdd 0 sg13g2_buf_2
xbsb sb csb dvdd 0 sg13g2_buf_2
xbca ca cca dvdd 0 sg13g2_buf_2
xbcb cb ccb dvdd 0 sg13g2_buf_2

* ---- the block, its ramp and its sensor ----
xsw avdd 0 x vr pada padb rx ra rb rc pa pb sa sb ca cb fincat_switches
CX x 0 0.3p
IRAMP avdd x {iramp}
* Vr through 10 kOhm with 10 pF at the pin, as on the board
VVR vrs 0 {vr}
RVR vrs vr 10k
CVR vr 0 10p
CPADA pada 0 0.5p
RSA pada sna 1k
CSA sna 0 2p
CPADB padb 0 0.5p
RSB padb snb 1k
CSB snb 0 2p

* ---- on-resistance of the conversion paths, X to the pad through PA and SA (or PB and SB),
* held as in conversion A (B): the pad 5 mV below X, swept with it ----
VHI hi 0 {vdd}
VLO lo 0 0
xra avdd 0 ra_x vr ra_pada ra_padb lo lo lo lo hi lo hi lo lo hi fincat_switches
VRAX ra_x 0 0.4
VRAP ra_pada ra_x -5m
VRAB ra_padb 0 0
xrb avdd 0 rb_x vr rb_pada rb_padb lo lo lo lo lo hi lo hi hi lo fincat_switches
VRBX rb_x 0 0.4
VRBP rb_padb rb_x -5m
VRBA rb_pada 0 0

.control
set num_threads=1
set noaskquit
save v(x) v(sna) v(snb) v(xsw.nc) i(vrap) i(vrbp)
tran 5n 152u 0 20n

* ---- crossings of X and of the capacitor behind the path ----
meas tran xca when v(x)=0.4 rise=1 from=1.5u
meas tran xcb when v(x)=0.4 rise=1 from=39.5u
meas tran xka when v(x)=0.4 rise=1 from=77.5u
meas tran xkb when v(x)=0.4 rise=1 from=115.5u
meas tran sca when v(sna)=0.4 rise=1 from=1.5u
meas tran scb when v(snb)=0.4 rise=1 from=39.5u
meas tran ska when v(xsw.nc)=0.4 rise=1 from=77.5u
meas tran skb when v(xsw.nc)=0.4 rise=1 from=115.5u

* ramp times from each release, and the lag of the capacitor behind X at the crossing
let conv_a_ns = (xca - 0.5u - 1u)*1e9
let conv_b_ns = (xcb - 38.5u - 1u)*1e9
let cal_a_ns = (xka - 76.5u - 1u)*1e9
let cal_b_ns = (xkb - 114.5u - 1u)*1e9
let lag_conv_a_ns = (sca - xca)*1e9
let lag_conv_b_ns = (scb - xcb)*1e9
let lag_cal_a_ns = (ska - xka)*1e9
let lag_cal_b_ns = (skb - xkb)*1e9

* what cal 1 leaves of the conversions' A - B difference at x = 0, and its share of the lags
let resid_ns = (conv_a_ns - conv_b_ns) - (cal_a_ns - cal_b_ns)
let resid_lag_ns = (lag_conv_a_ns - lag_conv_b_ns) - (lag_cal_a_ns - lag_cal_b_ns)
* in % FS: 2048 resid/(t1 + t2) codes, over the 1638.4 codes of the full scale
let resid_pct_fs = abs(resid_ns)*2048/(conv_a_ns + conv_b_ns)/1638.4*100
print conv_a_ns conv_b_ns cal_a_ns cal_b_ns
print lag_conv_a_ns lag_conv_b_ns lag_cal_a_ns lag_cal_b_ns
print resid_ns resid_lag_ns resid_pct_fs

* on-resistance against the pad's voltage, and its A - B difference at 0.4 V
dc VRAX 0 0.45 0.05
let r_a_kohm = 5e-3/abs(i(vrap))/1e3
dc VRBX 0 0.45 0.05
let r_b_kohm = 5e-3/abs(i(vrbp))/1e3
let r_conv_a_0v4_kohm = dc1.r_a_kohm[8]
let r_conv_b_0v4_kohm = r_b_kohm[8]
let r_conv_a_0v45_kohm = dc1.r_a_kohm[9]
let r_conv_a_0v2_kohm = dc1.r_a_kohm[4]
let r_conv_a_0v_kohm = dc1.r_a_kohm[0]
let dr_conv_0v4_kohm = abs(r_conv_a_0v4_kohm - r_conv_b_0v4_kohm)
print r_conv_a_0v_kohm r_conv_a_0v2_kohm r_conv_a_0v4_kohm r_conv_a_0v45_kohm
print r_conv_b_0v4_kohm dr_conv_0v4_kohm
.endc

.end
