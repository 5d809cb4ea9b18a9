# FINCAT datasheet

FINCAT converts a differential sensor capacitance into a 12-bit two's-complement code,
CODE = 2048 N with N = (Ca - Cb)/(Ca + Cb), on IHP SG13G2 with sg13_lv devices, 1.08 to
1.32 V and -20 to 85 C. A 40 nA ramp charges each side of the sensor from 0 V to VR = 0.4 V,
one comparator marks both crossings, and the controller counts them in 5 ns steps and
divides. Ramp current, threshold and comparator offset are common to both ramps and cancel.
Two calibrations at enable take out what does not cancel: the offset between the two switch
paths (cal 1, through an on-chip 2 pF capacitor) and the charge of the internal nodes with
the comparator's delay (cal 2).

The analog core (fincat_core) holds the bias splitter, the ramp mirror, the switch matrix
with its calibration capacitor and the comparator. The controller (fincat_ctrl) is
synthesised from rtl/fincat_ctrl.sv onto sg13g2_stdcell, with the kit's latch-based clock gate
(sg13g2_lgcp_1) in front of every register group, so that in a ramp only the period counter,
the CMP synchronisers and the enable synchroniser are clocked.

## Pins

| pin | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 1.08 to 1.32 V |
| IREF | in | 1 uA reference current from AVDD; returned to AVDD while EN_A is low |
| VR | in | comparator threshold, 0.4 V (the bench drives it through 10 kOhm with 10 pF) |
| PADA, PADB | analog | sensor sides A and B; the common electrode is at AVSS |
| CLK | in | 100 MHz; both edges are used |
| RST_N | in | asynchronous reset, released synchronously |
| EN | in | conversions run while EN is high; EN low aborts at once |
| CODE[11:0] | out | calibrated code, two's complement, saturated to -2048..2047 |
| CODE_RAW[11:0] | out | uncalibrated code |
| VALID | out | high for one clock with each new CODE |
| CAL_DONE | out | high once both calibrations are stored and within their limits |
| ERR | out | error flag, see below |
| OVR | out | \|CODE\| > 1024, set and held with each CODE |
| VER | in | vernier mode, taken at each enable |
| CODE_FINE[15:0] | out | round(32768 N) in vernier mode, 16 CODE otherwise |

SW[9:0] and EN_A run between the controller and the core, and VER_EN, STOP, KSTART, TRIM[3:0],
CLKV, CLK_S and PH between the controller and the vernier (fincat_vernier); none are pins of
the IP.

## Sequence and timing

After EN rises, the controller holds every node of the core in reset for 32 us while the
bias and the ramp current settle, with both pads held at 0 V. It then calibrates and converts
until EN falls. Each ramp follows 1 us of reset of its path. In a conversion the other path
rests on the calibration capacitor, which the core holds at VR, and its sensor floats at the
end of its own ramp until its own reset; in cal 1 both paths' nodes ramp together and PA or
PB selects the path.

| step | what is measured | duration at tt, resets included |
|---|---|---|
| settle | nothing, every node reset | 32 us |
| cal 1, twice | Cc with both path nodes through PA, then through PB: delta = mean(tA - tB) | 4 x 21.8 us |
| cal 2 | both sensor switches open: T0 = t0a + t0b | 2 x 1.6 us |
| conversion | sensor A, then sensor B: t1, t2, then the divide (29 clocks) | 53.3 us at x = +0.5 |

The first code comes 192.7 to 235.2 us after EN rises, and a conversion at x = +0.5 repeats
every 53 to 62 us (corners below). The conversion period grows with the sensor's total
capacitance CA + CB, pads included: about 2 us + (CA + CB + 2 Cp) VR / I + 2 td + 0.3 us, with
Cp about 50 fF and I about 40 nA.

Release RST_N and raise EN only once AVDD is within 1.08 to 1.32 V with IREF and VR applied;
the first-code time counts from then. A calibration that starts while the supply ramps fails
with ERR and restarts, which delays the first code.

VALID rises about 290 ns after the B crossing, during the next conversion's first reset.
CODE and OVR are loaded 14 clocks before VALID and CODE_RAW with it; all three hold until the
next conversion's divide, so they are read while VALID is high or on any later edge before
the next VALID. EN low or RST_N low resets every node, opens the path and calibration
switches and turns the bias off (EN_A low) within three clocks.

## Output codes and flags

    CODE     = round(2048 (t1 - t2 - delta) / (t1 + t2 - T0)), saturated to -2048..2047
    CODE_RAW = round(2048 (t1 - t2) / (t1 + t2))

Times are stored in half periods of CLK. CODE_RAW is the code without calibration and is
given beside CODE for diagnosis.

| flag | set when | cleared |
|---|---|---|
| ERR | CMP is high at the start of a ramp; no crossing within 2^15 half periods (164 us); t1 + t2 - T0 outside 1.75 to 3.25 times tA - t0a (an open, shorted or bridged sensor); a failed calibration | at reset, or by the next good code while CAL_DONE is high |
| CAL_DONE | both calibrations are stored, with \|delta\| < 2 % of tA and T0 < 40 % of tA | at EN low, reset, or a calibration restart |
| OVR | \|CODE\| > 1024 (\|N\| > 0.5) | with the next code |

No VALID and no new CODE are given with an error. An error in a calibration phase, or a
delta or T0 beyond its limit, restarts the calibration from cal 1 with CAL_DONE low, without
a new settle. The T0 limit of 40 % of tA stands far above the 5.1 to 7.1 % that the core gives
at its corners.

## Vernier mode

With VER high at enable, each crossing is timed in steps of T/K. The vernier ring starts on
CMP's rise and runs at T_S = T (1 + 1/K); the controller counts the ring's cycles j to the
first low-to-high step of the detector's samples of the clock and stores
K (periods + c) - j. Cal 0 comes after the 32 us settle: the trim is searched from the
slowest setting, and the first trim whose counted K lies in 8 to 64 is taken, only after a
trim that read K below 8. Before each conversion K is counted again; a change of more than one
count restarts calibration with CAL_DONE low. A detector that never steps gives ERR and no
code. Resets last 2.4 us in this mode, so each conversion is 2.8 us longer than in today's mode.

| vernier figure | worst over corners and samples | limit | source |
|---|---|---|---|
| K at the trim that cal 0 takes | 8.06 to 12.65 | 8 to 64 | schematic |
| start delay d0 | 1.52 to 2.87 ns | 1.25 to 3.75 ns | schematic |
| largest trim step | 0.606 ns | 0.7 ns | schematic |
| DNL over a swept crossing phase | 0.092 step | 0.5 step | schematic |
| mean current over a 60 us conversion | 0.389 uA | 0.5 uA | schematic |
| current with EN high, ring stopped | 182 nA (leakage, fast_hot) | 300 nA | schematic |
| current with EN low | 1.59 nA | 5 nA | schematic |

These come from the vernier's block bench in the CI run of commit 791a970. The codes of the
whole circuit in vernier mode are not characterised: the vernier sweep stops with 'timestep
too small' at a ring start before its first code (design notes), and its rows stand in
signoff/pending.

## Characteristics

Bench sensor: Ca, Cb = 2 pF (1 +- x), each behind 1 kOhm with 0.5 pF of pad to AVSS
(N = 0.8 x, full scale 1638 codes for x = -0.5 to +0.5, 0.1 % FS = 1.64 LSB). The sources are:

- extracted core: the analog core extracted whole from its layout (capacitance only), the four
  blocks and the wiring between them (sweep, noise and model benches of `signoff run
  signoff/fincat.toml`, in the CI run of commit 791a970); the sweep and the model bench's
  transistor run hold the whole circuit with the controller's RTL. The two noise rows and the
  offset goals that add the calibration noise come from the same configuration's run on
  commit 202d6f8, whose other figures repeat those of 791a970
- model: the real-number model with the controller in Icarus, its parameters extracted at the
  same corner (model bench)
- routed: the controller after the stock OpenROAD flow, its power from its own gate-level
  activity (flow bench)

| figure | tt | slow_cold | slow_hot | fast_hot | limit | source |
|---|---|---|---|---|---|---|
| enable to first code (us) | 198.1 | 212.0 | 235.2 | 192.7 | 300 | extracted core |
| conversion period at x = +0.5 (us) | 53.05 | 54.33 | 61.36 | 53.91 | 75 | extracted core |
| offset after calibration (% FS) | 0 | 0 | 0 | 0 | 0.1 | extracted core |
| offset before rounding (% FS) | 0.006 | 0 | 0 | 0 | | extracted core |
| INL, end-point, 5 points (% FS) | 0 | 0 | 0 | 0 | 0.15 | extracted core |
| largest code error (% FS) | 0.317 | 0.317 | 0.317 | 0.317 | 1 | extracted core |
| full scale (codes) | 1628 | 1628 | 1628 | 1628 | 1638.4 ideal | extracted core |
| INL before rounding, 129 points (% FS) | 0.019 | 0.019 | 0.014 | 0.022 | 0.05 (stretch) | model |
| model against transistors at x = +0.25 (% FS) | 0.024 | 0.039 | 0.021 | 0.002 | 0.1 | model, extracted core |
| ramp current (nA) | 40.5 | 39.4 | 34.9 | 39.9 | 28.5 min | extracted core |
| comparator delay at 10 mV/us (ns) | 418 | 405 | 464 | 425 | 500 | extracted core |
| T0/tA (%) | 5.2 | 4.4 | 4.9 | 6.2 | 40 (CAL_DONE) | extracted core |
| noise of N (% FS rms, estimate) | 0.0410 | | 0.0371 | | 0.05 | extracted core |
| frozen calibration noise (% FS rms, estimate) | 0.0251 | | 0.0224 | | | extracted core |
| analog supply current (uA) | 3.50 | | | | 8 | extracted core |

In 10 mismatch samples at each of the four corners the offset is at most one code
(0.061 % FS, in 5 of the 40 samples), 0.049 % FS at most before rounding and 0.085 % FS
uncalibrated. From the distribution of the signed offset before rounding at each corner,
|mean| + 3 sqrt(sigma^2 + cal_noise^2) is 0.080 % FS at tt, 0.104 at slow_cold, 0.092 at
slow_hot and 0.117 at fast_hot, so it misses 0.1 % FS at slow_cold and fast_hot. The worst
sample plus three times the frozen calibration noise is 0.125 % FS, which misses too. All three
stand in signoff/pending.
The first code comes after a warm-up ramp that is not stored, so that every cal 1 ramp
follows a crossing as every conversion does.

The full scale is 0.6 % short of ideal: the comparator's delay is longer on the slow sensor
ramps (418 ns at 10 mV/us) than on the fast cal 2 ramps (73 ns at 1 V/us, tt), and T0 takes
out only the latter. The full scale is 1628 codes at every corner, so a gain
calibration in the system removes it.

## Transfer curve and INL

![transfer](transfer.png)

Codes of the extracted circuit at the four corners against 2048 N(x) (sweep bench, points),
and the error of the model's 129 codes at each corner (model bench, lines).

![inl](inl.png)

INL of the real-number model over 129 points from x = -0.5 to +0.5, before rounding, from the
controller's stored counts (model bench, parameters extracted at each corner). The model's
comparator delay against slope is fitted within 3.1 to 6.0 ns of the transistor ramps at every
corner.

## Noise

![noise](noise.png)

The noise current into the ramp node from the whole core and the comparator's input noise at
its trip point, from .noise (noise bench, extracted). ngspice has no periodic noise analysis,
so the noise of N is an estimate (tools/noise_estimate.py). Each spectrum is weighted by the
transfer function of t1 - t2, the current's through the two ramps' windows and the
comparator's at the two crossings, so noise much slower than a conversion cancels and white
noise adds from both ramps. The worst of x = 0 and x = +0.5 is given. At x = 0 and tt the ramp
current gives 0.0367 % FS rms of it and the comparator 0.0183. The calibration noise, weighted
the same way over the four cal 1 ramps of delta, is frozen into the offset until the next
enable.

## Supply and power

| | figure | condition | source |
|---|---|---|---|
| analog current, converting | 3.50 uA (4.2 uW) | tt, 1.2 V, 1 uA reference included | extracted core |
| controller power, converting | 164.2 uW | typical Liberty (1.2 V, 25 C), own gate-level activity over the conversion at x = 0, today's mode | routed |
| total power, converting | 168.4 uW | analog plus controller | extracted core, routed |
| energy of one conversion | 8.9 nJ | 53.05 us, the conversion period at x = +0.5, analog plus controller | extracted core, routed |
| controller cells | 4,856 (280 flip-flops, 15 clock gates), 53,627 um2 | area mapping, before fill, vernier mode included | routed |
| setup and hold slack at 100 MHz | +0.614 ns, +0.101 ns | slow and fast Liberty, 5 % derate | routed |

During a ramp the controller takes 159.9 uW: 60.3 uW in its clock tree and clock gates,
37.9 uW in the period counter, 21.1 uW in the CMP synchronisers, 0.01 uW in the sequencer
and 40.5 uW in the rest, the enable synchroniser and the buffers and logic that the counter
drives. Every other register group is clocked only in the clocks where it changes, and in
today's mode the vernier's registers and its CLK_S counter are not clocked at all. The vernier
mode's own power was not measured.

## Layout

![layout](layout.png)

Left to right: the bias splitter (30.3 x 16.5 um), the mirror (27.2 x 15.2 um), the
comparator (30.2 x 23.6 um), the switch matrix with Cc (60.8 x 55.6 um) and the core that holds
them (75.2 x 103.0 um), each drawn by its own script in layout/ from the kit's device
generators. Each passes DRC and LVS in its own configuration, and the whole circuit simulates
the core extracted as one macro with its wiring (371.5 fF in all, 104 fF more than the four
blocks extracted alone).

## Limits of use

- **Sensor.** The total capacitance of both sides with their pads, Ca + Cb, must lie within
  1.75 to 3.25 times Cc, or every conversion gives ERR. Cc is 1.82 to 2.16 pF over the
  corners (model bench), so about 3.8 to 5.9 pF works everywhere; the bench sensor has 5 pF.
- **Range.** Codes beyond +-1024 (x beyond +-0.625 with the bench sensor) raise OVR. They are
  still computed, and saturate at -2048 and 2047.
- **Pads.** Capacitance from a pad to AVSS counts as sensor capacitance, so it scales N; only
  its difference between the two pads moves the offset. The drawn core's wiring puts 1.82 fF
  on each pad, alike on both (extracted core). A pad bridged to the other gives ERR (logic bench).
- **Clock.** 100 MHz sets the 5 ns time step, the 164 us time-out, the 32 us settle and the
  1 us resets. A slower clock keeps the codes' meaning but coarsens the steps, which the
  offset and INL figures assume; a faster one shortens the settle and the resets, which the
  ramp current and the sensor reset need.
- **Reference.** IREF 1 uA and VR 0.4 V as in the bench. The ramp current must stay above
  28.5 nA for the conversion period to stay within 75 us at x = +0.5. VR holds Cc in
  conversions and draws at most 8.1 fC a conversion (0.15 nA mean), so every code stays
  within one code of an ideal VR behind up to 1 MOhm with 10 pF at the pin (VR load deck,
  tt, schematic cells, before the warm-up ramp and the drawn core; not rerun since).
- **Sensor voltage.** Each pad is at 0 V in its reset, ramps to Vr and then floats at Vr
  through the other side's ramp. Its mean-square voltage over a conversion is 0.108 V2 at
  x = 0 and 0.087 to 0.130 V2 at x = +-0.5 (the larger on the side with less capacitance, whose ramp ends first),
  which sets the electrostatic force on a MEMS electrode (VR load deck, tt, schematic cells,
  not rerun since).

## Budgets outside the rows

Every row of the specification is met in the run named above. One budget of the plan is
missed, and two are met with little margin:

- The controller has 4,856 cells (53,627 um2 with the vernier mode, 33,130 um2 before it)
  against a plan of about 400 and a target of 12,000 um2; its own area row of 34,000 um2 is
  missed since the vernier mode (doc/design-notes.md).
- The mirror's share of one crossing's noise, the rms of t1 - t2 over sqrt(2) at x = 0, is
  10.3 ns (noise bench, extracted core, tt, estimate), within its 11 ns block budget.
- The comparator's delay at 10 mV/us is 467 ns at ff, 1.32 V, 85 C with wcs passives, a
  corner crossing outside the sign-off corners (`make crossings`, doc/crossings.md, not rerun
  since the blocks were first drawn), against its 500 ns
  budget.

The plots are drawn by tools/plot_datasheet.py (transfer, INL, noise) from the folders of the
CI run of commit 8a42f4c, whose figures of today's mode the run of 791a970 repeats, and by tools/plot_layout.py (layout) from the GDS that `make layout`
writes.
