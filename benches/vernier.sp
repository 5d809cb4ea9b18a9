fincat_vernier block bench: trim search, start delay, sampling offset, currents, stop
* One copy, 5 fF on CLK_S and PH. STOP is high at power-up so the start latch is defined, and
* falls at 1 ns (arming). TRIM[3:0] follows the parameter code.

.include ../spice/fincat_vernier.spice

.param code = 0
.param tcmp = 3n
.param tstop = 400n
.param tenoff = 460n
.param tclk = 1000n
.param clkon = 0

VDD AVDD 0 {vdd}
VEN EN 0 PWL(0 {vdd} {tenoff} {vdd} {tenoff+100p} 0)
VSTOP STOP 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 {tstop} 0 {tstop+100p} {vdd})
VCMP CMP 0 PWL(0 0 {tcmp} 0 {tcmp+100p} {vdd} {tcmp+5n} {vdd} {tcmp+5.1n} 0)
VKS KSTART 0 0
VT3 TRIM3 0 {vdd*floor(code/8)}
VT2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 TRIM0 0 {vdd*(code-2*floor(code/2))}
* CLKV: one rising edge at tclk (offset search) or the free-running 100 MHz clock (clkon = 1)
VCK1 CK1 0 PWL(0 0 {tclk-50p} 0 {tclk+50p} {vdd})
VCK2 CK2 0 PULSE(0 {vdd} {tcmp+2.45n} 100p 100p 4.9n 10n)
BCK CLKV 0 V = clkon > 0.5 ? v(ck2) : v(ck1)

XV AVDD 0 EN CMP KSTART STOP TRIM3 TRIM2 TRIM1 TRIM0 CLKV CLK_S PH fincat_vernier
CCK CLK_S 0 5f
CPH PH 0 5f

.control
set num_threads=1
save v(avdd) v(clk_s) v(ph) v(stop) i(vdd)

* Results are kept in shell variables: the vectors of one analysis are gone after the next.

* ---- trim search: T_S at every code, and the first code from 0 upward under T (1 + 1/8) ----
* Each code gets its own run. ts_trimN is T_S in ns at TRIM = N.
set pick = -1
set tsprev = 0
set tspick = 0
set tsabove = 0
set stepmax = 0
set c = 0
let c = 0
while c le 15
  alterparam code = $c
  reset
  tran 100p 50n
  let vhalf = 0.5*v(avdd)[0]
  set vh = "$&vhalf"
  meas tran e2 when v(clk_s)=$vh rise=2
  meas tran e3 when v(clk_s)=$vh rise=3
  let tsc = 1e9*(e3 - e2)
  echo "ts_trim$c = $&tsc"
  if $c gt 0
    let step = abs(tsc - $tsprev)
    if step gt $stepmax
      set stepmax = "$&step"
    end
  end
  if $pick lt 0
    if tsc lt 11.25
      set pick = $c
      set tspick = "$&tsc"
      set tsabove = $tsprev
    end
  end
  set tsprev = "$&tsc"
  let c = $c + 1
  set c = "$&c"
end
if $pick lt 0
  set pick = 15
  set tspick = $tsprev
end
let step_max_ns = $stepmax
let pick = $pick
let ts_ns = $tspick
let k_pick = 10/(ts_ns - 10)
let ts_above_ns = $tsabove
let trim_step_ns = ts_above_ns - ts_ns
if pick eq 0
  let trim_step_ns = 0
end
print step_max_ns pick ts_ns k_pick ts_above_ns trim_step_ns
set k = "$&k_pick"
set ts = $tspick
set hi = $pick

* ---- start delay at the picked code: CMP at 50 % to the first CLK_S rising edge ----
alterparam code = $hi
reset
tran 100p 20n
meas tran tc when v(clk_s)=$vh rise=1
let start_ns = 1e9*(tc - 3.05e-9)
print start_ns
set tc = "$&tc"

* ---- sampling offset: CLKV edge against the first CLK_S edge at which PH reads high ----
let slo = $tc - 400e-12
let shi = $tc + 400e-12
set slo = "$&slo"
set shi = "$&shi"
let n = 0
set n = 0
while n lt 8
  let smid = 0.5*($slo + $shi)
  set smid = "$&smid"
  alterparam tclk = $smid
  reset
  tran 100p 12n
  meas tran phend find v(ph) at=11.9e-9
  if phend gt $vh
    set slo = $smid
  else
    set shi = $smid
  end
  let n = $n + 1
  set n = "$&n"
end
let offset_ps = 1e12*(0.5*($slo + $shi) - $tc)
print offset_ps
set offset = "$&offset_ps"

* ---- run at the picked code: CLKV at 100 MHz, STOP just after a CLK_S rising edge ----
let nrun = floor($k) + 3
let tst = $tc + (nrun - 1)*$ts*1e-9 + 0.3e-9
let ten = tst + 250e-9
let tend = ten + 300e-9
let tlate = tst + 3*$ts*1e-9
set nrun = "$&nrun"
set tst = "$&tst"
set ten = "$&ten"
set tend = "$&tend"
set tlate = "$&tlate"
alterparam tclk = 1000e-9
alterparam clkon = 1
alterparam tstop = $tst
alterparam tenoff = $ten
reset
tran 100p $tend
echo "fincat_vernier: clock period_ps=10000"
echo "fincat_vernier: offset ts_ps=$offset"
let k = 1
while k le $nrun
  set kk = "$&k"
  meas tran ek when v(clk_s)=$vh rise=$kk
  let ek_ps = floor(1e12*(ek - 3.05e-9) + 0.5)
  echo "fincat_vernier: edge n=$kk t_ps=$&ek_ps"
  let k = k + 1
end
meas tran ea when v(clk_s)=$vh rise=2
meas tran eb when v(clk_s)=$vh rise=$nrun
meas tran irun avg i(vdd) from=ea to=eb
let i_run_ua = -1e6*irun

* stop: the last CLK_S pulse and the time from STOP to the last falling edge
meas tran tsr when v(stop)=$vh rise=1
meas tran nlast when v(clk_s)=$vh rise=last
meas tran flast when v(clk_s)=$vh fall=last
let last_pulse_ns = 1e9*(flast - nlast)
let stop_ns = 1e9*(flast - tsr)
meas tran ck_after max v(clk_s) from=$tlate to=$ten
let clk_s_stopped_v = ck_after
print last_pulse_ns stop_ns clk_s_stopped_v

* idle currents: EN high after the stop, EN low at the end
* The stopped window starts 150 ns after STOP, once STALE has charged its capacitor.
* The EN-low window starts 200 ns after EN falls: at ss cold the thick-oxide inverter takes
* about 25 ns to charge the header's gate, and that charge is no leakage.
let s1 = $tst + 150e-9
let s2 = $ten - 2e-9
let s3 = $ten + 200e-9
meas tran istop avg i(vdd) from=s1 to=s2
meas tran ioff avg i(vdd) from=s3 to=$tend
let i_stop_na = -1e9*istop
let i_off_na = -1e9*ioff

* mean current: two crossings of K + 2 cycles and one K count of 2K + 2 cycles in 60 us
let t_on_ns = (4*$k + 6)*$ts
let i_mean_ua = 1e-3*i_stop_na + i_run_ua*t_on_ns/60e3
print i_run_ua i_stop_na i_off_na t_on_ns i_mean_ua
.endc
.end
