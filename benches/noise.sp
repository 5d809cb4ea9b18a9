FINCAT noise: .noise of the ramp current and of the comparator, for the estimate of N's noise
* ngspice has no periodic noise analysis, so tools/noise_estimate.py turns these spectra into
* the noise of N per conversion and the frozen calibration noise. Each part is a whole core;
* X is reached through path A and its sensor switch, with PADA held by a source.

.include ../spice/fincat_core.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}
Ven ena 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vvr vr_src 0 {vr}
Rvr vr_src vr 10k
Cvr vr 0 10p

* ---- part 1: the ramp current into X ----
* PA and SA closed carry the ramp to the source at PADA; path B reset; the sensor B open
Iref1 avdd iref1 {iref}
Rref1 avdd iref1 100meg
Xc1 avdd 0 iref1 vr pad1a pad1b lo lo hi lo hi lo hi lo lo lo ena cmp1 fincat_core
Cp1b pad1b 0 0.5p
Rp1b pad1b s1b 1k
Cs1b s1b 0 2p
Xl1 cmpb1 cmp1 dvdd 0 sg13g2_buf_1
Vx pad1a 0 dc 0.2 ac 1
Hsense inoise 0 Vx 1
Rsense inoise 0 1meg

* ---- part 2: the comparator at its trip point, INP through path A ----
Iref2 avdd iref2 {iref}
Rref2 avdd iref2 100meg
Xc2 avdd 0 iref2 vr inp2 pad2b lo lo hi lo hi lo hi lo lo lo ena out2 fincat_core
Cp2b pad2b 0 0.5p
Xl2 outb2 out2 dvdd 0 sg13g2_buf_1
Vinp2 inp2 0 dc 0.3 ac 1

* ---- part 3: the delay at 25 mV/us ----
Iref3 avdd iref3 {iref}
Rref3 avdd iref3 100meg
Xc3 avdd 0 iref3 vr inp3 pad3b lo lo hi lo hi lo hi lo lo lo ena out3 fincat_core
Cp3b pad3b 0 0.5p
Xl3 outb3 out3 dvdd 0 sg13g2_buf_1
Vinp3 inp3s 0 pwl(0 0.3 2u 0.3 10u 0.5)
Rinp3 inp3s inp3 1k

.control
set num_threads=1
* the ramp current (into PADA at 0.2 V)
op
let noise_i_ramp = abs(i(vx))
print noise_i_ramp
let vhalf = 0.5*v(avdd)
set vh = $&vhalf
* Cp: X, path A's node and SA's pad side, from the current into PADA at 1 MHz
ac lin 1 1meg 1meg
let noise_cp = abs(imag(i(vx)))/(2*pi*1e6)
print noise_cp
noise v(inoise) Vx dec 20 1 1g
setplot previous
wrdata ramp_noise.txt onoise_spectrum
* the comparator's trip point: a coarse sweep, then a fine one
dc Vinp2 0.3 0.5 1m
meas dc vtc when v(out2)=$vh rise=1
let lo = vtc - 2m
let hi = vtc + 2m
dc Vinp2 $&lo $&hi 2u
meas dc vtrip when v(out2)=$vh rise=1
alter Vinp2 dc = $&vtrip
noise v(out2) Vinp2 dec 20 1 1g
setplot previous
wrdata cmp_noise.txt inoise_spectrum
* the delay at 25 mV/us: INP crosses Vr at 2 us + (Vr - 0.3 V)/(25 mV/us)
tran 5n 10u
meas tran tout when v(out3)=$vh rise=1
let noise_td = tout - (2e-6 + (v(vr)[0] - 0.3)/25e3)
print noise_td
let noise_vr = v(vr)[0]
print noise_vr
.endc
.end
