fincat_comparator block bench: ramp delay at five slopes, supply current, trip-point noise
* One comparator a slope, each with its own VR network and bias sink; the 10 mV/us copy
* has its own supply for the current figures. DC and .noise use the sources' DC values.

.include ../spice/fincat_comparator.spice

.param t0 = 12u
.param vtop = 0.45
.param ten = 2u
.param toff = 104u

* supplies: comparator copies on AVDD (the 10 mV/us copy on AVDD10), load cells on VDDB
VDD   AVDD   0 {vdd}
VDD10 AVDD10 0 {vdd}
VDDB  VDDB   0 {vdd}

* EN_A: 1 ns edges through 100 Ohm (a logic driver); DC value high for the .noise bias
VEN ENS 0 DC {vdd} PWL(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0)
REN ENS EN 100

* VR: 0.4 V through 10 kOhm with 10 pF, one network a copy
VVR VRS 0 {vr}
RR5   VRS INM5   10k
CR5   INM5   0 10p
RR10  VRS INM10  10k
CR10  INM10  0 10p
RR17  VRS INM17  10k
CR17  INM17  0 10p
RR130 VRS INM130 10k
CR130 INM130 0 10p
RR150 VRS INM150 10k
CR150 INM150 0 10p

* bias: ideal 250 nA sinks to AVSS that follow EN_A (the bias leg is cut with EN_A)
IB5   IB5   0 DC 250n PWL(0 0 {ten} 0 {ten+1n} 250n {toff} 250n {toff+1n} 0)
IB10  IB10  0 DC 250n PWL(0 0 {ten} 0 {ten+1n} 250n {toff} 250n {toff+1n} 0)
IB17  IB17  0 DC 250n PWL(0 0 {ten} 0 {ten+1n} 250n {toff} 250n {toff+1n} 0)
IB130 IB130 0 DC 250n PWL(0 0 {ten} 0 {ten+1n} 250n {toff} 250n {toff+1n} 0)
IB150 IB150 0 DC 250n PWL(0 0 {ten} 0 {ten+1n} 250n {toff} 250n {toff+1n} 0)

* INP ramps from 0 V at t0 through 1 kOhm; the 10 mV/us source carries the .noise input
VP5   PS5   0 DC 0.4 PWL(0 0 {t0} 0 {t0+vtop/5e3}   {vtop})
VP10  PS10  0 DC 0.4 PWL(0 0 {t0} 0 {t0+vtop/10e3}  {vtop}) AC 1
VP17  PS17  0 DC 0.4 PWL(0 0 {t0} 0 {t0+vtop/17e3}  {vtop})
VP130 PS130 0 DC 0.4 PWL(0 0 {t0} 0 {t0+vtop/130e3} {vtop})
VP150 PS150 0 DC 0.4 PWL(0 0 {t0} 0 {t0+vtop/150e3} {vtop})
RP5   PS5   INP5   1k
RP10  PS10  INP10  1k
RP17  PS17  INP17  1k
RP130 PS130 INP130 1k
RP150 PS150 INP150 1k

* devices under test: AVDD AVSS INP INM IBIAS EN_A OUT
XC5   AVDD   0 INP5   INM5   IB5   EN OUT5   fincat_comparator
XC10  AVDD10 0 INP10  INM10  IB10  EN OUT10  fincat_comparator
XC17  AVDD   0 INP17  INM17  IB17  EN OUT17  fincat_comparator
XC130 AVDD   0 INP130 INM130 IB130 EN OUT130 fincat_comparator
XC150 AVDD   0 INP150 INM150 IB150 EN OUT150 fincat_comparator

* loads: one sg13g2_buf_1 each (ports X A VDD VSS)
XL5   BO5   OUT5   VDDB 0 sg13g2_buf_1
XL10  BO10  OUT10  VDDB 0 sg13g2_buf_1
XL17  BO17  OUT17  VDDB 0 sg13g2_buf_1
XL130 BO130 OUT130 VDDB 0 sg13g2_buf_1
XL150 BO150 OUT150 VDDB 0 sg13g2_buf_1

.control
set num_threads=1
save v(avdd10) i(vdd10) v(en) v(inp5) v(inm5) v(out5) v(inp10) v(inm10) v(out10) v(inp17) v(inm17) v(out17) v(inp130) v(inm130) v(out130) v(inp150) v(inm150) v(out150)
tran 2n 107u 0 100n

* half supply, kept as a shell variable for the later analyses
let vhalf = 0.5*v(avdd10)[0]
set vh = "$&vhalf"

* ---- delay: OUT at AVDD/2 minus the time INP crosses INM ----
meas tran tx5   when v(inp5)=v(inm5) rise=1
meas tran to5   when v(out5)=$vh rise=1
meas tran tx10  when v(inp10)=v(inm10) rise=1
meas tran to10  when v(out10)=$vh rise=1
meas tran tx17  when v(inp17)=v(inm17) rise=1
meas tran to17  when v(out17)=$vh rise=1
meas tran tx130 when v(inp130)=v(inm130) rise=1
meas tran to130 when v(out130)=$vh rise=1
meas tran tx150 when v(inp150)=v(inm150) rise=1
meas tran to150 when v(out150)=$vh rise=1
let td5_ns   = 1e9*(to5 - tx5)
let td10_ns  = 1e9*(to10 - tx10)
let td17_ns  = 1e9*(to17 - tx17)
let td130_ns = 1e9*(to130 - tx130)
let td150_ns = 1e9*(to150 - tx150)
let td_spread_ns = td10_ns - td130_ns
print td5_ns td10_ns td17_ns td130_ns td150_ns td_spread_ns
set td10 = "$&td10_ns"

* ---- edges: rising crossings of AVDD/2 on each OUT over the whole run (1 expected) ----
let n = length(v(out10))
let h = v(out5) gt $vh
let e5 = h[1,n-1] - h[0,n-2]
let r5 = floor(mean(e5 gt 0.5)*(n-1) + 0.5)
let h = v(out10) gt $vh
let e10 = h[1,n-1] - h[0,n-2]
let r10 = floor(mean(e10 gt 0.5)*(n-1) + 0.5)
let h = v(out17) gt $vh
let e17 = h[1,n-1] - h[0,n-2]
let r17 = floor(mean(e17 gt 0.5)*(n-1) + 0.5)
let h = v(out130) gt $vh
let e130 = h[1,n-1] - h[0,n-2]
let r130 = floor(mean(e130 gt 0.5)*(n-1) + 0.5)
let h = v(out150) gt $vh
let e150 = h[1,n-1] - h[0,n-2]
let r150 = floor(mean(e150 gt 0.5)*(n-1) + 0.5)
let rv = vector(5)
let rv[0] = r5
let rv[1] = r10
let rv[2] = r17
let rv[3] = r130
let rv[4] = r150
let rises_max = vecmax(rv)
let rises_min = vecmin(rv)
let trips = (r10 gt 0.5) * (r17 gt 0.5) * (r130 gt 0.5)
print rises_max rises_min trips

* ---- supply current of the 10 mV/us copy, from the transient ----
* enabled: before the ramp (INP at 0 V) and after the crossing (INP held at 0.45 V)
meas tran ion_pre  avg i(vdd10) from=8u  to=11.9u
meas tran ion_post avg i(vdd10) from=70u to=103u
* disabled: before EN_A rises and after it falls
meas tran ioff_pre  avg i(vdd10) from=0.5u to=1.9u
meas tran ioff_post avg i(vdd10) from=106u to=107u
let icmp_ua = -1e6*ion_pre
if ion_post lt ion_pre
  let icmp_ua = -1e6*ion_post
end
let idis_na = -1e9*ioff_pre
if ioff_post lt ioff_pre
  let idis_na = -1e9*ioff_post
end
print icmp_ua idis_na
* OUT while disabled (before enable and after EN_A falls), worst of the two
meas tran vo_pre  find v(out10) at=1.9u
meas tran vo_post find v(out10) at=106.9u
let vout_dis_mv = 1e3*vo_pre
if vo_post gt vo_pre
  let vout_dis_mv = 1e3*vo_post
end
print vout_dis_mv

* ---- trip point of the 10 mV/us copy: coarse then fine DC sweep of INP ----
save all
dc vp10 0.36 0.44 0.5m
meas dc vtc when v(out10)=$vh rise=1
let lo = vtc - 1m
let hi = vtc + 1m
dc vp10 $&lo $&hi 2u
meas dc vtrip when v(out10)=$vh rise=1
meas dc vinm find v(inm10) at=$&vtrip
let vos_mv = 1e3*(vtrip - vinm)
print vos_mv
* dynamic part of td at 10 mV/us: the trip-point offset's share, vos/slope (100 ns per mV),
* taken out; it sets the upper edge of the crossing's noise band, 1/(2 td)
let td10_dyn_ns = $td10 - 100*vos_mv
print td10_dyn_ns
let fband = 0.5e9/td10_dyn_ns
set fband = "$&fband"

* ---- input-referred noise at the trip point ----
alter vp10 dc = $&vtrip
op
let vout_trip = v(out10)
print vout_trip
* spectrum for the noise estimate script: frequency and V/rtHz (the spectrum plot is the one
* made just before the totals plot that noise leaves current)
noise v(out10) vp10 dec 20 1k 100meg
setplot previous
wrdata cmp_noise.txt inoise_spectrum
* integrated from 10 kHz to 1 MHz (totals plot of this analysis)
noise v(out10) vp10 dec 40 10k 1meg 1
let vn_uv = 1e6*inoise_total
print vn_uv
* the same, integrated from 10 kHz to 1/(2 td10_dyn): the band the ramp crossing sees
noise v(out10) vp10 dec 400 10k $fband 1
let vn_band_uv = 1e6*inoise_total
print vn_band_uv

* ---- INP capacitance: AC current into INP at 100 kHz, at the trip point and at 0 V ----
ac lin 1 100k 100k
let cin_a = 1e15*abs(imag(i(vp10)))/(2*pi*100e3)
set cin_trip = "$&cin_a"
alter vp10 dc = 0
ac lin 1 100k 100k
let cin_ff = 1e15*abs(imag(i(vp10)))/(2*pi*100e3)
if $cin_trip gt cin_ff
  let cin_ff = $cin_trip
end
print cin_ff
.endc
.end
