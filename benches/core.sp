FINCAT analog core: path A against path B through the drawn wiring
* The controller's sequence from enable runs with fixed phase windows and no controller. A and
* B are compared where their histories match: cal 1 A and B each follow a ramp on cal 1 A's
* pattern (the first is the controller's warm-up ramp), and the second conversion A follows a
* conversion B as the second B follows an A.

.include ../spice/fincat_core.spice

* phase starts (reset on for 1 us, then the ramp), as literals in the measures too; each
* window holds its ramp at the slowest corner, so that X runs on past Vr alike in A and B
.param tw=33u tc1a=62u tc1b=91u tc2a=120u tc2b=122.5u
.param tva1=125u tvb1=158u tva2=191u tvb2=224u
* sensor switches open one clock (10 ns) before the calibration ramps
.param tsop=10n
.param e=100p

VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}

* ---- references ----
* 1 uA from AVDD into IREF with 100 MOhm beside it, 1 pF of pin
IREF avdd iref {iref}
RREF avdd iref 100meg
CREF iref 0 1p
* Vr through 10 kOhm with 10 pF at the pin
VVR vrs 0 {vr}
RVR vrs vr 10k
CVR vr 0 10p

* ---- control sources ----
* EN_A rises at 1 us; until the warm-up every reset is on with SA and SB, so the pads sit at
* 0 V. Cal 1 closes both calibration switches and ramps Cc with NA and NB; cal 2 leaves RC
* open, so Cc's hold keeps NC at Vr; in a conversion the idle path rests on Cc.
VEN cena 0 pwl(0 0 1u 0 {1u+e} {vdd})
VRX crx 0 pwl(0 {vdd} {tw+1u} {vdd} {tw+1u+e} 0 {tc1a} 0 {tc1a+e} {vdd} {tc1a+1u} {vdd}
+ {tc1a+1u+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u} {vdd} {tc1b+1u+e} 0 {tc2a} 0 {tc2a+e} {vdd}
+ {tc2a+1u} {vdd} {tc2a+1u+e} 0 {tc2b} 0 {tc2b+e} {vdd} {tc2b+1u} {vdd} {tc2b+1u+e} 0 {tva1} 0
+ {tva1+e} {vdd} {tva1+1u} {vdd} {tva1+1u+e} 0 {tvb1} 0 {tvb1+e} {vdd} {tvb1+1u} {vdd}
+ {tvb1+1u+e} 0 {tva2} 0 {tva2+e} {vdd} {tva2+1u} {vdd} {tva2+1u+e} 0 {tvb2} 0 {tvb2+e} {vdd}
+ {tvb2+1u} {vdd} {tvb2+1u+e} 0)
VRA cra 0 pwl(0 {vdd} {tw+1u} {vdd} {tw+1u+e} 0 {tc1a} 0 {tc1a+e} {vdd} {tc1a+1u} {vdd}
+ {tc1a+1u+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u} {vdd} {tc1b+1u+e} 0 {tc2a} 0 {tc2a+e} {vdd}
+ {tc2a+1u} {vdd} {tc2a+1u+e} 0 {tc2b} 0 {tc2b+e} {vdd} {tva1+1u} {vdd} {tva1+1u+e} 0 {tva2} 0
+ {tva2+e} {vdd} {tva2+1u} {vdd} {tva2+1u+e} 0)
VRB crb 0 pwl(0 {vdd} {tw+1u} {vdd} {tw+1u+e} 0 {tc1a} 0 {tc1a+e} {vdd} {tc1a+1u} {vdd}
+ {tc1a+1u+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u} {vdd} {tc1b+1u+e} 0 {tc2a} 0 {tc2a+e} {vdd}
+ {tc2b+1u} {vdd} {tc2b+1u+e} 0 {tvb1} 0 {tvb1+e} {vdd} {tvb1+1u} {vdd} {tvb1+1u+e} 0 {tvb2} 0
+ {tvb2+e} {vdd} {tvb2+1u} {vdd} {tvb2+1u+e} 0)
VRC crc 0 pwl(0 {vdd} {tw+1u} {vdd} {tw+1u+e} 0 {tc1a} 0 {tc1a+e} {vdd} {tc1a+1u} {vdd}
+ {tc1a+1u+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u} {vdd} {tc1b+1u+e} 0)
VPA cpa 0 pwl(0 0 {tw} 0 {tw+e} {vdd} {tc1b} {vdd} {tc1b+e} 0 {tc2a} 0 {tc2a+e} {vdd}
+ {tc2b} {vdd} {tc2b+e} 0 {tva1} 0 {tva1+e} {vdd} {tvb1} {vdd} {tvb1+e} 0 {tva2} 0
+ {tva2+e} {vdd} {tvb2} {vdd} {tvb2+e} 0)
VPB cpb 0 pwl(0 0 {tc1b} 0 {tc1b+e} {vdd} {tc2a} {vdd} {tc2a+e} 0 {tc2b} 0 {tc2b+e} {vdd}
+ {tva1} {vdd} {tva1+e} 0 {tvb1} 0 {tvb1+e} {vdd} {tva2} {vdd} {tva2+e} 0 {tvb2} 0
+ {tvb2+e} {vdd})
VSA csa 0 pwl(0 {vdd} {tw+1u-tsop} {vdd} {tw+1u-tsop+e} 0 {tc1a} 0 {tc1a+e} {vdd}
+ {tc1a+1u-tsop} {vdd} {tc1a+1u-tsop+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u-tsop} {vdd}
+ {tc1b+1u-tsop+e} 0 {tc2a} 0 {tc2a+e} {vdd} {tc2a+1u-tsop} {vdd} {tc2a+1u-tsop+e} 0 {tc2b} 0
+ {tc2b+e} {vdd} {tc2b+1u-tsop} {vdd} {tc2b+1u-tsop+e} 0 {tva1} 0 {tva1+e} {vdd} {tvb1} {vdd}
+ {tvb1+e} 0 {tva2} 0 {tva2+e} {vdd} {tvb2} {vdd} {tvb2+e} 0)
VSB csb 0 pwl(0 {vdd} {tw+1u-tsop} {vdd} {tw+1u-tsop+e} 0 {tc1a} 0 {tc1a+e} {vdd}
+ {tc1a+1u-tsop} {vdd} {tc1a+1u-tsop+e} 0 {tc1b} 0 {tc1b+e} {vdd} {tc1b+1u-tsop} {vdd}
+ {tc1b+1u-tsop+e} 0 {tc2a} 0 {tc2a+e} {vdd} {tc2a+1u-tsop} {vdd} {tc2a+1u-tsop+e} 0 {tc2b} 0
+ {tc2b+e} {vdd} {tc2b+1u-tsop} {vdd} {tc2b+1u-tsop+e} 0 {tvb1} 0 {tvb1+e} {vdd} {tva2} {vdd}
+ {tva2+e} 0 {tvb2} 0 {tvb2+e} {vdd})
VCA cca 0 pwl(0 0 {tw} 0 {tw+e} {vdd} {tc2a} {vdd} {tc2a+e} 0 {tvb1} 0 {tvb1+e} {vdd}
+ {tva2} {vdd} {tva2+e} 0 {tvb2} 0 {tvb2+e} {vdd})
VCB ccb 0 pwl(0 0 {tw} 0 {tw+e} {vdd} {tc2a} {vdd} {tc2a+e} 0 {tva1} 0 {tva1+e} {vdd}
+ {tvb1} {vdd} {tvb1+e} 0 {tva2} 0 {tva2+e} {vdd} {tvb2} {vdd} {tvb2+e} 0)

* every control through its own sg13g2_buf_2 with 100 ps edges
xben en_a cena dvdd 0 sg13g2_buf_2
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

* ---- the core, its sensor and its load ----
* bench sensor at x = 0: 0.5 pF pad, 1 kOhm and 2 pF each side
xcore avdd 0 iref vr pada padb rx ra rb rc pa pb sa sb ca cb en_a cmp fincat_core
CPADA pada 0 0.5p
RSA pada sna 1k
CSA sna 0 2p
CPADB padb 0 0.5p
RSB padb snb 1k
CSB snb 0 2p
* CMP drives one sg13g2_buf_1, as at the controller's input
xbcmp cmp_buf cmp dvdd 0 sg13g2_buf_1

.control
set num_threads=1
set noaskquit
save v(cmp)
tran 5n 257u 0 20n

* ---- crossings: CMP rising after each release ----
meas tran xw when v(cmp)=0.5 rise=1 from=34u
meas tran xc1a when v(cmp)=0.5 rise=1 from=63u
meas tran xc1b when v(cmp)=0.5 rise=1 from=92u
meas tran xc2a when v(cmp)=0.5 rise=1 from=121u
meas tran xc2b when v(cmp)=0.5 rise=1 from=123.5u
meas tran xva1 when v(cmp)=0.5 rise=1 from=126u
meas tran xvb1 when v(cmp)=0.5 rise=1 from=159u
meas tran xva2 when v(cmp)=0.5 rise=1 from=192u
meas tran xvb2 when v(cmp)=0.5 rise=1 from=225u

* ramp times from each release
let warm_ns = (xw - 34u)*1e9
let cal1_a_ns = (xc1a - 63u)*1e9
let cal1_b_ns = (xc1b - 92u)*1e9
let cal2_a_ns = (xc2a - 121u)*1e9
let cal2_b_ns = (xc2b - 123.5u)*1e9
let conv_a1_ns = (xva1 - 126u)*1e9
let conv_b1_ns = (xvb1 - 159u)*1e9
let conv_a_ns = (xva2 - 192u)*1e9
let conv_b_ns = (xvb2 - 225u)*1e9
print warm_ns cal1_a_ns cal1_b_ns cal2_a_ns cal2_b_ns conv_a1_ns conv_b1_ns conv_a_ns conv_b_ns

* path A against path B: through CA and CB, through SA and SB at x = 0, what cal 1 leaves
* of the second, and that in % FS (2048 resid/(t1 + t2) codes over 1638.4). The differences
* are rounded to 10 ps, the measures' own resolution, so that a symmetric pair prints 0.
let cal1_diff_ns = floor(abs(cal1_a_ns - cal1_b_ns)*100 + 0.5)/100
let conv_diff_ns = floor(abs(conv_a_ns - conv_b_ns)*100 + 0.5)/100
let resid_ns = floor(abs((conv_a_ns - conv_b_ns) - (cal1_a_ns - cal1_b_ns))*100 + 0.5)/100
let resid_pct_fs = resid_ns*2048/(conv_a_ns + conv_b_ns)/1638.4*100
print cal1_diff_ns conv_diff_ns resid_ns resid_pct_fs
.endc

.end
