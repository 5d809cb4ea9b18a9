FINCAT ramp current source: fincat_bias and fincat_mirror wired as in the core
.include ../spice/fincat_bias.spice
.include ../spice/fincat_mirror.spice

VDD   AVDD 0 {vdd}
VDDC  AVDDC 0 {vdd}
* mirror supply through a sense source: the mirror's own current (IIN + ICASC + IOUT)
VMS   AVDD AVDDM 0

* reference current: 1 uA from AVDD, 100 MOhm beside it
IREF  AVDD IREF {iref}
RREF  AVDD IREF 100meg

* EN_A: low, then rising at 1 us with a 100 ps edge, through 100 Ohm (a logic driver);
* held high (dc value) for the operating point, dc and noise analyses
VEN   ENS 0 dc {vdd} pwl(0 0 1u 0 1.0001u {vdd})
REN   ENS EN_A 100

XBIAS AVDD 0 IREF EN_A IB_RAMP IB_CASC IB_CMP fincat_bias
XMIR  AVDDM 0 IB_RAMP ICASC IOUT EN_A fincat_mirror
* cascode-bias leg through a sense source
VCS   ICASC IB_CASC 0

* comparator bias input: a PMOS diode on its own supply
XPCMP IB_CMP IB_CMP AVDDC AVDDC sg13_lv_pmos w=1u l=2u ng=1

* output: 0 V sense source, then the holding source; a noiseless H source reads the current
VSNS  IOUT NO 0
VOUT  NO 0 dc 0.2 ac 1
HNS   NOUT 0 VSNS 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- output characteristic, EN_A high: IOUT from 0 to 0.5 V
dc vout 0 0.5 0.005
meas dc i02 find i(vsns) at=0.2
let dev = abs(i(vsns)/i02 - 1)*100
let iout_na = i02*1e9
let iout_var_pct = vecmax(dev)
print iout_na iout_var_pct

* ---- operating currents at IOUT = 0.2 V
op
let iavdd_op = -i(vdd)
let imirror_na = i(vms)*1e9
let ib_casc_na = i(vcs)*1e9
let ib_cmp_na = -i(vddc)*1e9
print imirror_na ib_casc_na ib_cmp_na

* ---- noise of the output current (A/rtHz through the 1 Ohm H source), bias driving
noise v(nout) vout dec 10 10 1meg
setplot noise1
let in_1k_fa = onoise_spectrum[20]*1e15
let in_100k_fa = onoise_spectrum[40]*1e15
let f1k = frequency[20]
let f100k = frequency[40]
echo check frequencies $&f1k $&f100k
let sigmat_38us_ns = sqrt(onoise_spectrum[40]^2*19e-6)/40e-9*1e9
print in_1k_fa in_100k_fa sigmat_38us_ns
wrdata mirror_noise.txt onoise_spectrum

* ---- enable transient: EN_A rises at 1 us, IOUT held at 0.2 V
tran 10n 101u 0 20n
meas tran ifin avg i(vsns) from=91u to=101u
* IOUT while EN_A is low (should be leakage only)
meas tran ioff avg i(vsns) from=0.2u to=0.9u
let iout_off_pa = abs(ioff)*1e12
meas tran iavdd avg i(vdd) from=91u to=101u
let iavdd_ua = -iavdd*1e6
print iavdd_ua iout_off_pa

* settling of the 0.5 us mean current to 0.01 % of its final value
* Judge the charge delivered in each window, not the sampled current. Under the trapezoidal
* rule the drain capacitance held by VOUT rings from step to step by a few percent, which
* the integral cancels.
let qout = integ(i(vsns))
set ifinal = $&ifin
linearize qout
let npts = length(qout)
let lag = 50
let iwin = (qout[lag,npts-1] - qout[0,npts-1-lag])/(lag*10n)
let werr = abs(iwin - $ifinal) - 1e-4*$ifinal
let late = (werr gt 0)*vector(length(werr))
let tset = time[vecmax(late) + lag]
let settle_us = (tset - 1u)*1e6
print tset settle_us
.endc
.end
