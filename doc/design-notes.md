# FINCAT design notes

Each design failure met so far, with its cause and its fix. Figures come from `signoff sim` at
the corner named, or from the run named, and say whether the blocks were schematic or
extracted.

## Whole circuit and benches

**Icarus in d_cosim ran ahead of ngspice and lost clock edges.** The first bench top ran
the controller in Icarus through ngspice's ivlng bridge. The log carried 'Error: time
reversal ... in Icarus Shim VPI!' at every crossing and every code (28 in one tt sweep,
reversals of 0.03 to 25 ns). Cause: d_cosim runs the co-simulator to each trial time point,
and cannot take back a step that ngspice later shortens; Icarus then applied the clock edges
it had not yet seen in one burst, and lost about 0.7 % of them (cal 1 ramps read 4068 half
periods against 4096 with the fix; the codes did not move). A 5 ns step limit (tmax) cut the
reversals to 2 and made the run four times slower; a 1 ns time precision did not remove
them. Fix: the logic is compiled by Verilator (ngspice's vlnggen) into a library that
d_cosim evaluates on each input event; it has no time of its own, so it can't run ahead.
The bench logic counts clock edges instead of using delays.

**A capacitance set by a B source stopped the transient at 1 ns.** The first bench sensor
was `I = ddt(C(x) V)`; with the pads not yet reset at the start, the first setting of x
moved charge through an ideal source and ngspice stopped with 'timestep too small'. Fix:
binary-weighted capacitors behind ideal bench switches, stepped only while the pads are held
at 0 V in reset.

**An analog clock cost 28 time points a period.** A 100 ps-edge pulse through 50 Ohm into
the controller's clock bridge forced about 28 analog time points a clock period (56,826 in
20 us of a test with 100 transistors), which would make one sweep about half an hour. The
core has no clock input: the clock reaches only the controller. Fix: the long decks clock the
logic from an XSPICE oscillator at the corner's fclk (3,107 time points in the same test).
The edges that enter the analog core (the switch controls, EN_A) and the comparator's output
still pass through the kit's buffer cells as transistors, and the clock deck shows that a real
clock edge moves no stored count (below).

**The average supply current missed its end time.** `meas ... when v(valid)=0.6 rise=6`
found no sixth VALID pulse (10 ns pulses through a bridge with 50 ns steps). Fix: the bench
drops EN after the last code, and the window ends at EN's second fall.

**The offset from its distribution misses 0.1 % FS at fast_hot and slow_cold.** The goal
figure of the plan added three cal_noise to the worst of the 40 mismatch samples, which is not
a distribution.
The goals now take |mean| + 3 sqrt(sigma^2 + cal_noise^2) of the signed offset before rounding
over the 10 samples of each corner, with cal_noise the larger of its two corners; the worst
sample plus three cal_noise stays beside them as a goal of its own. Each figure below is from
`signoff sim signoff/fincat.toml sweep` with the cells extracted and CI's 10 samples (seed 1);
each cell gives mean and sigma, then the goal, in % FS. The goals of the table take the
cal_noise of the estimate before its fix (0.0191 % FS rms, tt, Benches below); the last row
gives them again with today's 0.0251:

| design | tt | slow_cold | slow_hot | fast_hot | worst + 3 cal_noise |
|---|---|---|---|---|---|
| lean controller (CI run) | 0.0138, 0.0078: 0.076 | 0.0111, 0.0180: 0.090 | 0.0119, 0.0098: 0.076 | -0.0013, 0.0293: 0.106 | 0.095 |
| 1. SA and SB as four 0.3 um units | 0.0193, 0.0068: 0.080 | 0.0151, 0.0268: 0.114 | 0.0177, 0.0148: 0.090 | 0.0136, 0.0184: 0.093 | 0.119 |
| 2. and a warm-up ramp, sweep at tmax 20 ns | 0.0043, 0.0078: 0.066 | 0.0047, 0.0270: 0.104 | 0.0065, 0.0154: 0.080 | 0.0100, 0.0198: 0.092 | 0.107 |
| 3. and CA, CB of 2.0 um units (trial) | | -0.0007, 0.0187: 0.081 | | 0.0124, 0.0285: 0.115 | |
| kept: warm-up ramp and tmax 20 ns, SA and SB as before | 0.0000, 0.0073: 0.061 | -0.0029, 0.0143: 0.074 | 0.0017, 0.0101: 0.066 | -0.0068, 0.0274: 0.107 | 0.095 |
| the same, core extracted whole (CI run of 8a42f4c) | 0.0007, 0.0084: 0.064 | -0.0082, 0.0198: 0.091 | -0.0030, 0.0155: 0.077 | 0.0158, 0.0228: 0.105 | 0.107 |
| the same, cal_noise 0.0251 (run of fincat.toml on 202d6f8) | 0.0007, 0.0084: 0.080 | -0.0082, 0.0198: 0.104 | -0.0030, 0.0155: 0.092 | 0.0158, 0.0228: 0.117 | 0.125 |

- Attempt 1 cut the spread of the gate current at fast_hot (fincat_switches, below), but on
  CI's samples it moved the worst offset before rounding to 0.049 % FS (slow_cold samples 4
  and 7), which fails the worst-sample goal, so it was not kept. Its draws are others than the
  0.9 um device's, since the kit draws each instance in turn: on a second seed (`--seed 2`, 10
  samples, slow_cold) the 0.9 um matrix gave sigma 0.0302 and mean 0.0201 (figure 0.127) and
  the split one 0.0209 and 0.0136 (0.087). Ten samples give sigma within about 25 %.
- Attempt 2 removed a bias of every corner's mean (the first cal 1 ramp, below) and the
  rewinds that put a calibration count 35 ns off (Clock deck and co-simulation, below). Both
  are kept.
- Attempt 3 was a trial on the netlist, not a layout: in each run's extracted switch matrix
  the width and diffusion areas of the four CA and CB devices were doubled, and the sweep decks
  were rerun by ngspice alone. In slow_cold sample 4 the conversions' A - B grew with the
  sensor (5.7, 8.9 and 11.7 ns at 1.5, 2.5 and 3.5 pF) while cal 1's A - B was -6.8 ns: the
  lag of Cc behind CA and CB at 0.4 V enters delta but no conversion, so halving their
  resistance halved that sample's offset. At fast_hot the open CA of conversion A (NC at Vr
  on its far side) leaks twice as much, and its difference to CB moved one sample to
  0.072 % FS.

At fast_hot the mismatch sigma is the larger term, the gate current of SA and SB (R7-2) and
the leakage of the open CA and CB; at slow_cold it is the lags of CA and CB behind Cc, which
cal 1 adds, and of SA and SB behind the sensor, which it cannot see. Sizes trade one corner
against the other, so the next cut is a calibration path whose switches into Cc carry no
current at the crossing. Extracting the core whole draws other samples (the kit draws each
instance in turn), and on those the worst sample, 0.0495 % FS at fast_hot, also misses its
goal. cal_noise falls only with more cal 1 pairs, as one over the root of their number for
white noise: three pairs (about 0.0205 % FS rms) would leave the fast_hot goal at about 0.108
and four (about 0.0177) at about 0.103, and four would also put the first code past its
300 us at slow_hot (235.2 us with the warm-up, about 50 us a pair). The goals at slow_cold and
fast_hot and the worst-sample goal stay in signoff/pending.

**The first cal 1 ramp ran short.** At slow_cold, nominal, the first cal 1 A ramp after the
settle crossed 2 half periods (10 ns) before the other three cal 1 ramps, which agreed to
0.3 ns; X stood 0.16 mV higher 0.2 us after its start (the sweep deck rerun with v(x) and the
switch controls written out). With 64 us of settle it did the same, so it is not the ramp
current's settling. Every other ramp follows a crossing 1 us earlier, while this one follows
32 us of reset; which block holds that history was not traced. It biased delta by -5 ns a
pair, the offset at x = 0 by about 0.012 % FS at every corner. Fix: after every settle and
restart the controller runs one warm-up ramp on cal 1 A's pattern and does not store its
crossing, so every cal 1 ramp has the history of a conversion. The four cal 1 ramps now agree
to the half period, the nominal offsets before rounding are 0 to 0.006 % FS, and the first
code comes about 24 us later (235.2 us at slow_hot on the extracted core, CI run of
8a42f4c).

## fincat_switches

**Longer resets leaked more.** The first resets were L = 0.5 to 1 um (the plan expected
less off-leakage) and leaked 450 to 565 pA at tt. In this kit's model an off sg13_lv NMOS at
ff, 85 C with 0.4 V across leaks 0.86 nA/um at L = 0.13 um and 7.4 nA/um at L = 0.5 to 1 um,
and more again below W = 0.2 um. Fix: every NMOS that can be open with 0.4 V across it is two
W = 0.3 um, L = 0.13 um units in series: about 0.11 nA a switch at fast_hot.

**Block bench: values of an earlier analysis were lost.** Each `op` starts a new plot, so
`let` vectors of the one before can't be read. Fix: carry them with `set NAME = $&vec`.

**Block bench: the cal 1 ramp had not crossed at slow_hot.** Cc at its wcs corner is
2.19 pF; the transient ended at 26 us. Fix: 32 us.

**The offset failed in mismatch at slow_cold, slow_hot and fast_hot.** With the offset row's
10 fixed-seed samples run at every corner, 12 of 30 samples at slow_cold, slow_hot and
fast_hot lay outside 0.1 % FS (codes -4 to +4; `signoff sim signoff/fincat.toml sweep
--corner slow_cold,slow_hot,fast_hot --samples 10`, cells extracted, before the mend). A new
block bench, benches/switch_paths.sp, runs one copy of the switch matrix through conversion
A, conversion B, cal 1 A and cal 1 B on a 40 nA bench ramp at x = 0 and prints what cal 1
leaves of the paths' difference (resid_ns), the lag of each capacitor behind X at the
crossing (the R C term) and the on-resistance of the conversion paths. On the old extracted
matrix, 10 samples a corner:

| corner | sigma of resid | largest | lag of the sensor behind X | share of resid from lags |
|---|---|---|---|---|
| tt | 3.1 ns | 0.012 % FS | 77 to 90 ns | most |
| slow_cold | 43 ns | 0.147 % FS | 290 to 410 ns | all (sigma 51 ns) |
| slow_hot | 20 ns | 0.072 % FS | 210 to 270 ns | all |
| fast_hot | 56 ns | 0.215 % FS | 44 to 48 ns | 1.3 ns |

- At slow_cold the transmission gates are an NMOS near threshold at 0.4 V: the PA + SA path
  measured 300 to 400 ns of lag on the 2.5 pF side, with a two-unit 0.3 um gate at about
  67 kOhm. A threshold mismatch of 20 mV moves that by tens of percent, and cal 1 runs
  through CA, not SA. This answers R5-4: one code (26 ns) moves when SA and SB differ by
  about 10 kOhm, about 15 % of the old SA, so the old switch did move codes.
- At fast_hot the lags are equal and the residual is leakage. An open stack of two 0.3 um
  units with 0 V on its far side leaks 83 pA on average over the ramp, 22 pA apart between
  samples (20 schematic draws). Cal 1 A had SA, RC and CB open against its ramp, conversion
  A had CA. CA's leakage slowed conversion A and cal 1 B alike, so it entered the residual
  twice; by the weights of the two ramp times, CA and CB gave about 82 % of its variance and
  SA and SB 15 %.

Fix: every switch that is open against a ramp has Vr or the same ramp on its far side.
- In a conversion the idle path closes its calibration switch, so it rests on Cc, and the
  matrix holds Cc at Vr (HC, an AOI21 of RC, CA and CB, with an NMOS stack to VR). An open
  stack with Vr on its far side leaks only until the ramp has passed about 50 mV: 10 pA on
  average, 3.6 pA apart.
- In cal 1 both calibration switches close, so NA, NC and NB ramp together and the A and B
  ramps have the same open switches. Their leakage and the sensor switches' cancel in delta.
- RA and RB are three-unit stacks whose lower middle node is kept at Vr.
- SA and SB, never open against a ramp that cal 1 does not see, became single NMOS of 0.9 um;
  CA and CB stacks of 1.0 um units, PA and PB of 0.45 um.
This changes DR-3's fix: the idle sensor floats at the end of its own ramp and is reset for
1 us before its next ramp; the row sensor_reset (3.8 pF from 0.4 V) holds it, 4 uV at worst.
It also changes what cal 1 sees (R7-1): a difference between the NA and NB nodes now reaches
the conversions uncalibrated, so the rows path_node_match and path_charge_match hold the
drawn cell's symmetry.

**A closed NMOS leaks through its gate.** The first mend, with SA and SB stacks of two 1.2 um
units, left 13.9 ns of residual at fast_hot (30 schematic samples). Runs with every device
group's mismatch removed but one (mm_ok = 0) gave 15 ns for SA and SB alone, 3 to 5 ns for
the others. Cause: at 1.32 V and 85 C a closed lv NMOS passes about 0.8 nA a square um of gate
into its channel, 9 to 13 % apart between draws, and SA is closed in the conversions only.
Fix: SA is one device, which gives four times less resistance for the same gate area; its
width sets the trade between slow_cold (R C) and fast_hot (gate current). At 0.9 um the
schematic gives a residual of sigma 6.2 ns at slow_cold and 13 ns at fast_hot, at 0.6 um
11.7 and 10.1 ns (30 samples each). PA's width did not matter at slow_cold (1.0 um: 6.6 ns
against 6.7).

**One wide sensor switch draws its deviations once.** At fast_hot the 0.9 um SA gives most of
the whole circuit's offset sigma (0.0293 % FS). The kit draws a device's length and width
deviations (2 nm and 4 nm) once an instance whatever its width, and with SA's mismatch removed
(mm_ok = 0 on SA and SB alone) cal 1's residual fell from 11.7 to 6.6 ns (switch_paths,
schematic, 10 samples). Units of 0.3 um in parallel, drawn as one multi-finger device whose
fingers extract as their own instances, average them. Over 30 schematic samples:

| SA and SB | fast_hot | slow_cold |
|---|---|---|
| one 0.9 um | 13.0 ns | 6.2 ns |
| three 0.3 um | 6.9 ns | 8.9 ns |
| three 0.4 um | 7.5 ns | 7.8 ns |
| two 0.45 um | 8.7 ns | 5.8 ns |
| two 0.6 um | 10.7 ns | 5.0 ns |
| four 0.3 um | 7.9 ns | 5.5 ns |

Four 0.3 um units (1.2 um) were drawn as a four-finger device, one column wider a side
(3,383 to 3,561 um2): extracted, 30 samples, 8.3 ns at fast_hot and 4.5 ns at slow_cold,
against 9.8 and 5.4 ns for the 0.9 um device. The whole circuit's worst sample on CI's draws
failed its goal with it (Whole circuit and benches), so the matrix keeps the 0.9 um device.

**Idle nodes held through their own switches cost leakage.** The first mend held NA and NB at
Vr through two more switches, each one more open device against the ramp. Letting the idle
path rest on Cc through its calibration switch removed them and their decoders, with the
same residual.

**A PMOS keeper floated below ground at slow_cold, and the sweep stalled.** With the middle
node of RA and RB kept by a PMOS (gate on RA, source VR), 4 of 10 schematic sweeps at
slow_cold stopped with 'timestep too small' 6 ns after a crossing, and the extracted ones
were not repeatable: one sample's cal 1 ramps differed by 6 half periods between the two
pairs, and tmax of 20 ns or reltol of 1e-5 moved its counts by up to 8. The keeper sees only
0.4 V of Vsg: the release kicked its node to -0.17 V, where it stayed for tens of us. More
Newton iterations (itl4 = 100), maxord = 2 or a smaller abstol did not help; 1 TOhm shunts
made it fail earlier. Fix: an NMOS keeper driven by a local inverter. The four stalled
samples then ran to the end, and their two cal 1 pairs agree within 0 to 2 half periods.

## fincat_comparator

**Input capacitance 81 fF at INP = 0 V** with an 8 um2 input pair, M1 near triode. Fix: pair
6u/0.8u, load widened to lower its Vgs: 35 to 47 fF.

**Noise over the crossing band failed.** The first cut (td about 150 ns at 10 mV/us) passed
10 kHz to 1 MHz but integrated to 1/(2 td) (about 3.3 MHz) gave 98 to 131 uV against 80.
Fix: a Miller capacitor sets td(10 mV/us) near 0.4 us, which narrows the band to about
1.2 MHz, and the tail rose to 2 uA.

**Noise band from the raw delay under mismatch.** An offset shortens td and widens the band.
Fix: the block bench takes the band edge from td minus offset over slope.

**Block bench: `.noise` saved nothing, `wrdata` found no spectrum, `trips` read 0.99999.**
Causes: a transient `save` list, the noise plot's name, a rounded count. Fixes: `save all`
before DC and noise, `setplot previous` after `noise`, the count rounded.

**Offset under mismatch moves td.** 5 samples at tt: offset -0.57 to +2.28 mV, td(10 mV/us)
348 to 628 ns against the 0.5 us budget, spread up to 470 ns against 0.4 us. The offset
cancels in the ratio; its share of td is offset/slope. Open: a larger pair would cut it at
the cost of input capacitance.

## fincat_bias and fincat_mirror

**The bias splitter's drawing failed DRC twice.** Eight metal2 shapes were under the
0.144 um2 minimum (M2.d): the widened gate-contact pads of the five enable devices
(0.3 x 0.3 um) and the well tap's pad (0.3 x 0.4 um). Fix: all grown to 0.3 x 0.5 um. Then two
via2 cuts had no metal2 under them (V2.c1): they had been placed where two metal3 lines meet.
Fix: removed, since a joint on one layer needs no via. Magic gives one dummy the tap's
diffusion as its source area (22.1 um2); every terminal of that dummy is on AVSS, so LVS and
the simulations do not see it.

**Ramp-current noise over its budget.** White part 11.7 ns at tt and 12.1 ns at fast_hot
over a 38 us ramp (budget 11 ns). Cause: the kit's PMOS thermal noise is about 1.4 times the
usual strong-inversion value at the same gm/I; the two mirror devices give about 2/3 of it.
A fifth series unit gives 10.5 ns but takes the IB_RAMP sink into triode at 1.08 V. Kept at
four units; the product row (noise of N) is met with margin in the noise bench.

**Ramp current 13 % low at slow_hot (34.75 nA).** At 1.08 V, 85 C the IB_RAMP leg's drain
(IIN) sits at 0.21 V and the leg is partly in triode. It lengthens the conversions at that
corner (the currents cancel in the ratio).

**`.noise` stopped with 'Too many iterations'.** The input source had no AC value. Fix: `ac 1`.

## Controller

**The crossing timer counted full periods, not half periods.** Every count that the
controller stored in the extracted sweeps was even (cal 1 4160, 4344; conversions 7094, 3128),
in all four corners and ten samples. Cause: at a rising edge the falling-edge synchroniser
holds CMP of 1.5 periods ago and the rising-edge one CMP of 2 periods ago, so the
falling-edge sample is the newer of the two and always reads high first; the half-period bit
was taken from it and was always 0. The time steps were 10 ns instead of the 5 ns that the
offset and INL budgets assume. Fix: the crossing is seen on the falling-edge sample, and the
half-period bit is set where the older rising-edge sample still reads low. An Icarus bench of
the controller alone, with CMP rising at eight offsets 1.1 ns apart, now gives counts 105 and
106 where it gave 104 and 106.

**The window check did not meet 100 MHz before it was registered.** A first cut compared
t1 + t2 - T0 with 1.75 and 3.25 times tA - t0a in the cycle that loads the divider. A yosys
and OpenSTA estimate without placement (slow Liberty, 5 % derate) gave -0.36 ns. Fix: the
comparison is registered in the divider's idle state and used one clock later; the same
estimate gives +0.43 ns, and the routed controller +1.14 ns (flow bench).

**|delta2| wrapped at its most negative value.** The first magnitude of delta2 for the 2 %
limit overflowed at exactly -65536. Real counts can't reach it, but a random test of the limit
logic against real-number formulas (300,000 random cases and 100,000 at the limits) found it.
Fix: the magnitude is taken one bit wider.

**The flow's power figure was no workload.** It was the fast corner's total at OpenSTA's
default activity (2.26 mW). The flow bench now runs the routed netlist in Icarus on typical
SDF delays around the real-number model, through enable, calibration and three conversions,
checks every code against the RTL's, and has OpenSTA read its VCD with the typical Liberty.
On the controller before the lean design (flow bench, routed, 100 % of pins annotated) this
gave 3,005 uW over the conversion at x = 0 and 3,001 uW in a ramp, of which 1,426 uW in the
clock tree, 160 uW in the period counter and timer, 21 uW in the CMP synchronisers, 148 uW in
the sequencer and 1,246 uW in the rest, mostly the clock pins of about 180 idle flip-flops.
Its cells took 44,608 um2 before fill, 265 of them flip-flops.

**Icarus called the SDF header an error.** write_sdf gives VOLTAGE, PROCESS and TEMPERATURE
without a typical value, and Icarus, which takes the typical value, printed 'Chosen value not
defined'. Fix: the flow bench drops those lines before the runs, and fails on any other SDF
message.

**A crossing near a clock edge counted differently in RTL and netlist.** With CMP and the
switches changing on the clock edge, a crossing within a clock-to-output delay of an edge was
stored half a period apart in the two runs, so exact code equality failed by chance. Fix: the
power bench hands SW and EN_A to the model 6 ns after each rising edge and CMP to the
controller in the middle of a half period.

**The lean controller, step by step.** Each figure is the flow bench's, routed, typical
Liberty, over the conversion at x = 0 and during a ramp:

| step | over a conversion | in a ramp | cells before fill |
|---|---|---|---|
| before the lean design | 3,005 uW | 3,001 uW | 44,608 um2 |
| clock gates on every register group, one counter, remainder-shifting divider | 1,186 uW | 1,194 uW | 36,865 um2 |
| clock buffers of at most 8 times the minimum drive | 835 uW | 845 uW | 34,813 um2 |
| adder operands zero outside their steps | 461 uW | 457 uW | 33,925 um2 |
| no latency balancing of the clock trees | 255 uW | 252 uW | 33,985 um2 |
| synchronisers on the counter's clock, reset synchroniser gated, t1 and t2 inputs held, buffers up to 4 times | 165 uW | 163 uW | 33,034 um2 |

In the last design's ramp the clock tree and gates take 51 uW, the period counter 36 uW, the
synchronisers 21 uW, the sequencer 0.01 uW and the rest 54 uW (12.5 uW in the enable synchroniser,
which runs on every clock, and 41.9 uW in the buffers and logic that the counter drives). The next step towards a few microwatts is the
counter and its tree: a ripple counter, or a slower count with the vernier, would remove
most of the 36 uW and of the clock tree's share.

**The first gated controller spent 460 uW in delay buffers.** CTS balanced the latency of
the gated trees against the registers on the root clock with 27 to 28 buffers in chains at
the root, each toggling at 100 MHz (about 17 uW each as sg13g2_buf_16). Cause: the latency
balancer treats each clock gate's tree as a sub-tree to be matched; -delay_buffer_derate 0
did not remove them. Fix: CTS runs with -no_insertion_delay and a list of small buffers; the
skew between trees is held by the flow's hold repair (hold slack +0.10 ns at the fast corner).

**The calibration adder toggled through every ramp.** Its operand selection used count[0]
in its last branches, so the adder switched on every clock of a ramp (about 375 uW). Fix: the
operands are zero except in the clock of their own step.

**The power split's counter group read 0.** The counter's registers are count_low and
count_high, which the group table did not name, so their power went to the rest. Fix: the
table names them.

**The instance names of the clock gates broke Icarus's SDF reader.** A gate inside a
wrapper module came out of synthesis as gate_code.u_cell, an escaped name that Icarus's SDF
reader took for a path ('Submodule gate_code in port path not found'). Fix: in synthesis
fincat_ctrl instantiates sg13g2_lgcp_1 directly under the gate's own name; fincat_clock_gate
is its behaviour for simulation.

**The controller misses its area target of 12,000 um2.** Three attempts, each measured by the
flow bench (routed, cells before fill):

- clock gates replacing every hold multiplexer, one period counter for the settle and reset
  timers and the ramps, the divider shifting its remainder with the quotient behind it (31
  flip-flops instead of 79), t1 and t2 taking every crossing so that t_a goes, and one adder
  for the calibration sums: 36,865 um2, 185 flip-flops;
- small clock buffers: 34,813 um2;
- no latency balancing, gated synchronisers and held inputs: 33,034 um2.

The warm-up ramp's flag later made them 186 flip-flops and 33,130 um2 (flow bench: 173 uW over
a conversion against 165 uW, the clock tree 2.3 uW, the counter 1.4 uW and the rest 3.2 uW
higher in a ramp). The 185 flip-flops alone take 9,065 um2 (sg13g2_dfrbpq_1, 49 um2, is the
kit's smallest flip-flop), and the stored counts, the divider, both codes and the switch lines are all
needed at once. The rest of the final 33,034 um2 is 21,070 um2 of logic, mostly about 20 adders
and comparators of 15 to 22 bits (the kit has no full-adder cell, so a bit costs about
35 um2), 1,823 um2 of repair buffers, 631 um2 of clock buffers and 354 um2 of clock gates
(flow bench of the CI run). A quick synthesis without the plausibility checks saved 3,000 um2, without the
window 2,100 um2. Reaching 12,000 um2 needs a datapath with one adder for every step,
including the window and the plausibility checks, and fewer stored bits; the steps would then
move VALID later than the 29 clocks after the B crossing that the sequence holds today.

**Stored counts did not show a clock gate one cycle late.** With the counter's clock opened
one cycle late after each ramp start (a change made by hand on a copy), t1 and t2 moved
alike, every code stayed within the logic bench's tolerance and the bench passed. Fix: the
bench checks each stored crossing exactly against the model's CMP edge (the first half-period
sample at or after it, plus the synchronisers' two half periods). On the final controller the
same change misses in 50 of the 51 cases, and t1's clock gate one cycle late in all 51.

## Clock deck and co-simulation

**The clock deck took 50 s of CPU a simulated microsecond.** The first clock deck held two
boards, one controller on a 100 ps-edge clock through 50 Ohm and an sg13g2_buf_1, the other on
the XSPICE clock. It ran 4 us in 202 s at tt (about 80 time points a period, 3 ms a point),
so the first cal 1 pair would have taken over an hour. Fix: one board, driven by the
controller on the real clock, while the second controller copy on the XSPICE clock reads the
same CMP and only stores its counts; the bench controllers settle for 4 us instead of 32 us
(both copies see the same ramps). This halves the cost a microsecond (53 s for 2 us at tt)
and ends the run after the first cal 1 pair. It runs at slow_cold alone, where the buffer's
delay is longest.

**Verilator stopped with an internal error on the clock bench.** `u_xs.state == u_xs.S_RAMP`
gave 'EnumItemRef can't deref back to an Enum' once the controller had a parameter override.
Fix: the bench compares the state with a local constant equal to S_RAMP.

**What a d_cosim rewind can move.** The tt sweep logs 10 'XSPICE time is behind vtime'
warnings, each at a crossing or a code, where ngspice shortened a step after the logic had
run to its end, by 0.01 to 12.7 ns. A crossing inside such a step could be stored one half
period (5 ns) off, since the controller samples CMP on both clock edges. The case was rerun
with breakpoints every 0.5 ns from 100 ns before to 20 ns after each of the 24 stored
crossings (schematic, tt, the sweep deck with one extra PWL source on its own node, and the
controller as it was before the half-period fix above). That run
logged 4 rewinds, none at a crossing (all at a code, 1.5 to 9.9 ns), and stored the same 24
counts and the same 6 codes and CODE_RAW values as the run without breakpoints. The sweep
prints cosim_rewinds, so a change in their number shows.

**A rewind moved a calibration count by seven half periods.** The conclusion above, at most
one count by one half period, was wrong. In slow_cold sample 8 of seed 2 (lean controller,
extracted cells) the second cal 1 A ramp was stored 7 half periods (35 ns) short, and its
offset read 0.092 % FS. The deck rerun with the switch controls written out showed a rewind of
17 ns at that ramp's start: the reset released 2 clocks early and the sensor switches opened
10 ns after it instead of 10 ns before, so their channel charge went into the ramp (X 0.75 mV
ahead at 0.2 us). The logic can't step back, so a step that ngspice rejects after the logic
has run ahead can land switch edges off their clock. Fix: the sweep deck's tmax is 20 ns; the
same sample then logs 4 rewinds instead of 11 and stores every cal 1 ramp within one half
period of the others, for 58 % more run time. The other long decks keep 50 ns: the model
deck's counts are held to the model's by model_agreement, and the clock deck's to the
XSPICE-clocked copy's.

**The clock deck took 21.6 minutes at slow_cold.** The analog clock ran through the whole
56 us. Fix: the bench logic gates the XSPICE clock into the dac_bridge, so the buffered clock
runs only from 8 clocks before each ramp start to 4 after it, and while X is within 50 mV of
Vr until 4 clocks after the store; the buffered copy switches between the two clocks only on a
falling edge, where both are low, and both copies' rising edges are counted and must be equal
at the end. The deck takes 166 s at slow_cold (163.8 s of analysis against 1,295.8 s) and
stores the same counts for both copies (A 4715, B 4716 half periods; tt 4208 and 4207).
With the warm-up ramp the window holds the warm-up and cal 1 A crossings instead (4690 and
4691 half periods at slow_cold on the extracted core, both copies alike, 215 s of analysis;
CI run of 8a42f4c).

**The VR load deck read 2 at x = 0 behind 1 MOhm.** Both x = 0 conversions gave code 2 with
raw 0. Cause: under uic the VR pin started at 0 V and, behind 1 MOhm and 10 pF, was still
settling during cal 1, so the first cal 1 A ramp crossed early and delta moved by about 10 half
periods. Fix: the deck starts the pin at Vr.

## Layout

Each drawn cell comes from its own Magic script, layout/CELL.tcl, on the shared procedures of
layout/common.tcl; it places the kit's devices with magic::gencell and draws every wire. The
first three cells came from one script, layout/fincat_cells.tcl, until it was split: each
cell's GDS from its own script XORs to nothing against the one script's (KLayout, every layer
flattened), with the same DRC, LVS and extraction figures. What failed on the way:

- **The generator's vias broke the metal rules at w = 0.3 um.** The default via placement of
  sg13_lv_nmos and sg13_lv_pmos at w = 0.3 um failed M1.b, M2.b and V1.b, and left M1.d (area)
  where no via sat. Fix: place the devices with `viasrc 0 viadrn 0 viagate 0` and draw the
  Metal1 stubs and Via1 cuts by hand (switch matrix, comparator).
- **Gate contacts crowded the source and drain.** On the 0.15u/10u mirror units the gate
  contact's Metal1 sat 0.16 um from the source and drain contacts (M1.b); on the 0.3u/0.13u
  switches it crowded Metal1, Metal2 and Via1. Fix: `gate_to_polycont 0.26` on the units,
  `gate_to_polycont 0.35 botc 0` (one gate contact) on the switches.
- **Contacts under the minimum metal area.** Source and drain contacts carried 0.063 um2 of
  Metal1 (M1.d), and the unused second gate contact of the comparator's short devices 0.04 um2.
  Fix: each is grown outward to at least 0.09 um2.
- **Notches between via pads.** Two 0.4 um pads of one net 0.01 to 0.09 um apart on a 0.3 um
  wire left a notch (M2.b, M3.b). Fix: the gap is filled; a Via2 at ND2 landing on a 0.2 um
  source pad (V2.c1) got a 0.3 um Metal2 patch.
- **Floating PMOS gates in LVS (40 nets against 34).** The gate contact of a w = 0.3 PMOS sits
  0.15 um closer to the channel than that of a w = 0.6 one, and the Metal1 extension sized for
  w = 0.6 missed it. Fix: the extension follows the width.
- **Cells placed off their origin.** With `botc 0` or `topc 0` the generator recentres the
  device, so source and drain sit 0.095 um off the cell's centre, and gencell places by the
  lower left corner; under -dnull it also needs a box first. Fix: place from the measured
  offsets, or re-place the cell with getcell at the wanted origin.
- **The MIM generator clamps the side to 30 um.** The 36.5 um Cc came out smaller without a
  word. Fix: `wmax 40 lmax 40` (the kit's rule allows 75 um).
- **A tie's diffusion lands in one device's junction.** Magic gives a whole tie's area to one
  adjacent device's as/ps (36 um2 on an AVSS dummy of the comparator's load). It fell on
  dummies whose terminals share one net, so nothing moved; a tie beside an active device would
  load its junction.
- **The input pair's dummies cannot sit on AVDD.** They share the pair's n-well on TAIL, and
  diffusion on AVDD would be forward biased into it. Fix: every terminal of those dummies is
  on TAIL; LVS drops them as shorted.
- **A planted fault named a stale schematic.** The spice hunk of circuit_sizing.patch named
  the comparator schematic's blob of an older commit and applied only 12 lines off. Fix: with
  the split both hunks were made again from the current files.

Extraction moved the block figures little (block benches at tt, schematic against
extracted): the mirror's settling from 9.2 to 11.9 us (about 26 fF of wire on IIN and 21 fF
on ICASC), the comparator's delay at 10 mV/us from 399 to 418 ns and its spread from 259 to
269 ns, and on the switch matrix the capacitance of X with a path node from 4.8 to 17.4 fF and
the charge released at a reset from 1.1 to 2.6 fC, alike on paths A and B to 0.002 fF and
0.002 fC.

## fincat_core

The core is one Magic script, layout/fincat_core.tcl, that reads the four blocks' GDS, places
them and draws every wire: the switch matrix on top with its port edge down, the mirror and
the turned comparator under it with X one Metal3 run between IOUT and INP, the bias under the
mirror, and each control line down from its port, outward under the port edge and down its
own column beyond the blocks, path B's mirrored from path A's. What failed on the way:

- **Metal2 notches at two via landings (M2.b).** The EN_A via's 0.4 um pad left a 0.2 um notch
  to a stub of the mirror's strip, and the CMP via's overhang sat 0.15 um from OUT's Via1 pad.
  Fix: each via moved along its strip (0.5 and 0.25 um).
- **VR picked up 1.9 fF from RX.** VR's Metal3 run lay 1 um beside RX's turn. Fix: VR's run on
  Metal2: 0.97 fF on the extracted core (CI run of 8a42f4c).
- **The core bench read 51 ns between conversions A and B on the symmetric schematic.** X ran to
  the rail in 8 us cal 2 windows, so the two conversions had other histories. Fix: 2.5 us cal 2
  windows, the others sized to the slowest corner, and A and B compared only where their
  histories match.
- **A near-zero figure came out as 2.5e-11 ns.** Fix: the differences are rounded to 10 ps, the
  measures' own resolution.
- **AVDD and AVSS shorted once the matrix was one column narrower.** The core was first drawn
  on the four-unit sensor switch's matrix (64 um), whose AVSS strip the core's AVSS trunk met
  at 31.6 um from the axis. On the 60.8 um matrix the trunk, moved onto the strip at 30 um,
  crossed EN_A's and AVDD's Metal4. Fix: the trunk stays at 31.6 um and a Metal4 jog reaches
  the strip.
- **X passes over the mirror's EN_A strip.** The last 2.3 um of X down to IOUT lie inside the
  mirror, where its own EN_A strip (Metal2) crosses under them at a right angle with no room
  for a shield, and its IIN and ICASC strips (Metal4) over them. Extracted, EN_A to X is
  0.074 fF, and EN_A does not switch during a ramp, so it stays as drawn.

**A schematic-only fault in the drawn bias stopped the deck instead of failing its row.** The
planted fault circuit_ramp (an IB_RAMP leg of eight units) patched spice/fincat_bias.spice
alone. With the bias drawn, the model bench's comparator deck ended with an ngspice error,
and ramp_current gave no value in any corner. Fix: the fault is now a slip in the schematic
and the layout script alike, the reference diode's units 0.3 um wide where 0.15 um was meant,
built before the run; ramp_current reads 18.7 to 26.8 nA against at least 28.5 (CI run of
8a42f4c). The wider units crowd their neighbours (Gat.b, M2.b, V2.c1 in the bias's own DRC),
which this run does not judge.

**The model and noise decks drove X directly.** Their comparator copies and the noise deck's
ramp node had X as a net of their own, which a core extracted whole does not offer. Fix: each
copy is a whole core with PA and SA closed, so X follows a source at PADA; the delay is read
from X inside the core against CMP. With the blocks extracted one by one this moved td at
10 mV/us from 414.9 to 418.2 ns (tt), cal_noise from 0.0191 to 0.0194 % FS (the switches'
thermal noise now reaches the comparator's input, as it does in a conversion) and
model_agreement from 0.029 to 0.039 % FS (slow_cold).

## Benches

**The mirror's settle_us was 'out of interval' without method=gear.** Under the trapezoidal
rule, the capacitance at IOUT, held by an ideal source, rang by about 1.9 nA from step to step
and hardly decayed, so the sampled current never stayed within 4 pA and `cross=LAST` found
nothing. Fix: settling is judged on the charge over 0.5 us windows of a linearised grid, in
which the ringing integrates to zero. The figure agrees within 0.05 us under the default
options, reltol=1e-4, and gear (9.21 to 9.23 us, schematic, tt).

**Verilator parameters given through vlnggen were lost.** The model bench's transistor run
needs the sweep's bench logic without its abort. `ngspice vlnggen -GABORT=0 ...` built a
library that still aborted. Fix: a two-line wrapper module, benches/fincat_point.sv, sets the
parameters and is the library's top.

**The model's effective Cp is negative at slow_cold.** At 1.08 V and -20 C the sensor switch
SA is about 120 kOhm near 0.4 V, so X runs 4.7 mV ahead of the pad at the crossing, and cal 1
shows the same through CA. The crossing times still fit within a few ns, but the extraction
returns Cp of -31 fF and Q of 34 fC for the conversion ramps at slow_cold. These are
effective values of the equation t = ((C + Cp) Vr + Q)/I + td, not capacitances; the model's
N still agrees with the transistors' within 0.01 codes there (model bench).

**The extraction decks ran out of window with a low ramp current.** With the IB_RAMP leg of
the planted fault (25 nA), the first cal 1 ramp of the extraction needs 33 us, and its window
ended 30 us after the release, so the model bench stopped with 'no rising crossing' instead of
printing the low current. Cause: windows sized for 40 nA with little margin. Fix: every window
is about twice its ramp at 40 nA, so currents down to 20 nA still cross; the transistor run of
the model bench ends 10 us after the model's own first code instead of at a fixed time.

**The first extraction ramp started before the ramp current had settled.** The extraction
decks released cal 1 A 1 us after enable, while the mirror settles in 9 to 15 us, so the
current of cal 1 came out 0.6 % low at tt (40.34 nA against 40.58 nA in the later ramps).
Fix: the first release follows the controller's own 32 us settle, and the windows were
widened (above). The model's 2048 N at x = +0.25 moved from 0.27 to 0.02 codes from the
transistors' (model bench, tt, extracted).

**The noise estimate dropped about half of the ramp current's noise.** tools/noise_estimate.py
took each crossing alone and cut its spectrum below 1/(2 (t1 + t2)), to stand for slow noise
that moves t1 and t2 alike. White noise in two disjoint ramp windows does not cancel, and a
window t long passes about half of its white-noise power below 1/(4 t), which is that cut at
x = 0. The cal 1 term had the same cut at 1/(4 tcal). The tests checked windows and bands one
crossing at a time and none checked the variance of t1 - t2. A test of the estimate at x = 0
with white current noise S gave 0.0241 % FS rms where var(t1 - t2) = S t / I^2 gives 0.0331.
Fix: each spectrum is weighted by the transfer function of (1 - N) t1 - (1 + N) t2, the
current's over the two ramps' windows (B's starting td and the 1 us reset after A's crossing)
and the comparator's at the two crossings, and for delta over the four cal 1 ramps with
weights of +-1/2. In the noise bench on the extracted core (run of fincat.toml on 202d6f8)
the noise of N went from 0.0318 to 0.0410 % FS rms at tt and from 0.0306 to 0.0371 at
slow_hot, and cal_noise from 0.0193 to 0.0251 and from 0.0183 to 0.0224. The ramp current
gives 0.0367 of the 0.0410 and the comparator 0.0183. The noise row (0.05) and cal_noise
(0.033) are still met, but the offset goal at slow_cold, which read 0.091, now reads 0.104
and joins the fast_hot and worst-sample goals in signoff/pending (Whole circuit and benches).
The noise and cal_noise figures of earlier notes come from the estimate before this fix.

## fincat_vernier and the vernier mode

The vernier is a bias-free ring of long-channel stages (F = NOR(S3, RUNB) and four
inverters), started by a NOR3 latch on CMP or KSTART and stopped through a latch that lets RUN
fall only while S3 pulls F low; binary MOS capacitors on S1 to S3 trim it; CLK_S is tapped on
G, ahead of the trim load; a kit flip-flop samples CLKV; a thick-oxide header gates its rail
with EN. The controller's vernier mode adds cal 0 (the trim search and K), the residue count
in the CLK_S domain, its conversion into vernier units on the shared adder, the K count before
each conversion and CLKV's gate. What failed on the way:

- **The first ring was already inside the window at its slowest trim.** TRIM = 0 gave 10.98 ns
  at tt and 10.61 ns at fast_hot (K 10 and 16), and cal 0 refuses a K in range that does not
  follow a K below 8 (R6-3), so it would never calibrate. Cause: capacitors behind open
  switches kept about as much load as they switched. Fix: each unit's source and drain follow
  its trim bit, 1 um long, so a disabled unit is depleted; TRIM = 0 now reads at least 11.9 ns
  at every corner and sample, TRIM = 15 at most 9.9 ns (block bench).
- **The first CLK_S period was 0.69 ns longer than the rest (tt).** The NAND that gated the
  ring was turned by RUN's sharp edge at the start and by F's trim-loaded edge afterwards, so
  one code was 0.7 step wide (1.0 at fast_hot). The ring's model with that first period made
  the logic bench's swept crossing jump by two counts and put a K = 64 crossing 3.8 steps off
  CMP's edge. Fix: the ring is gated at F, F carries no trim load and the load is spread over
  three nodes (one heavily loaded node does not settle within a half period); DNL is 0.01 to
  0.07 step (block bench, four corners).
- **A mismatch sample started 10.2 ns late.** The stop latch could hold RUN high with RUNREQ
  low while the ring sat at its mid-rail point, so S3 never rose to reopen the latch; the
  operating point found that state in tt sample 1. Fix: the latch also opens on STALE, RUNREQ
  inverted with a slow pull-up, so with STOP high RUN = 0 is the only DC state; the start
  delay is 1.62 to 2.82 ns over the samples, and d0 now runs its samples.
- **The EN-low current read about 100 nA at the slow corners.** It was the header's gate still
  charging in the 30 ns window after EN fell; the bench now measures 200 ns after EN falls
  (0.05 to 3 nA).
- **Forcing CMP in the logic bench forced the model's own comparator.** Icarus collapses the
  output port onto the net, so the forced value stayed in the model's variable after release
  and every later ramp timed out. Fix: the bench places its own CMP through a multiplexer.
- **CLKV ran on after the ring had stopped.** The gate held CLKV on while CMP stayed high,
  about 100 ns after the crossing. Fix: the gate also closes when the residue counter is
  done.
- **VALID 17 clocks later moved one stored count in today's mode.** With CODE_FINE divided in
  both modes, VALID came 170 ns later, and the tt sweep read 7090 where it read 7089 for one
  crossing (d_cosim rewinds 18 against 16), codes equal. Fix: CODE_FINE is divided only in
  vernier mode and is 16 CODE in today's mode; the tt sweep then gives the same 34 bench lines
  as before the vernier mode.
- **The vernier sweep stops with 'timestep too small' at ring starts. Not fixed.** First where
  KSTART's and CLKV's bridges ramped on the very clock edge where the switch lines' bridges
  break (tt 36.3 us, slow_cold 34.1 and 43.0 us, in cal 0's K counts): starting every input
  but CLKV 500 ps after the edge, and CLKV 20 ps after it, carries both corners through cal 0
  (trim 3, K 9 at tt; trim 7, K 8 at slow_cold). Then at the first ring that CMP starts, the
  warm-up crossing (tt 65.3 us, slow_cold 76.8 us), while the comparator's output is at about
  0.33 V and nothing in the vernier has moved yet. Changing the integration method,
  gmin, rshunt, minbreak, the ring bridges' thresholds or the bridges' edges did not help;
  runs to 45 us with the gated rail shorted to AVDD by 1 Ohm, or with 1 pF ideal or 0.5 pF MIM
  capacitance on it, went through, and a thin-oxide header did not. The block keeps a 0.5 pF
  MIM capacitor on VDDG as its rail's decoupling, but the full runs at tt and slow_cold still
  stop at a ring start before the first code, so the whole-circuit rows of the vernier mode
  are not measured and stand in signoff/pending. The vernier's CMP is taken after the kit
  buffer that the controller's synchronisers see, so both start on the same edge.
- **The controller's power read 255 uW in a ramp with the ring idle.** OpenSTA gives an SDC
  clock's tree the clock's activity in place of the VCD's, so CLK_S's tree and flip-flops were
  charged at 100 MHz. Fix: the power script deletes clk_s before reading the VCD (184 uW in a
  ramp, 189 uW over a conversion).
- **The gate-level power run failed on SDF.** Icarus could not annotate the interconnect to
  outputs the bench left open (code_fine). Fix: every output is connected.

**The controller misses its area row with the vernier mode.** Routed, 53,627 um2 against
34,000 (flow bench, CI run of 791a970), from 33,130 um2 before the mode. A quick yosys synthesis puts 6,700 um2
of it in widening the stored counts from 15 to 21 bits (K (periods + 1) - j up to 2^20) and
6,400 um2 in the vernier logic. One attempt, recorded: the divider's operands as shifts
(-758), the window on 8 (den/2 - ramp2) with one 5x product (-1,074) and the delta limit
computed on the shared adder in the reset after cal 1 (-1,150), each shown equal to the
controller before it on every output of every clock in both modes (about 1.3 million clocks
side by side); 43,014 to 40,032 um2 in the quick synthesis. What is left is a datapath with
one adder for every step, the divider's operands in registers, and narrower words where a
value allows.

**The calibration limits truncated ramp2 in vernier units.** The widths of the delta and T0
limits still followed the half-period count (17 bits), so above K of about 20 the limits read
a truncated 2 tA and refused or passed calibrations by chance; the logic bench's case at K
near 64 never calibrated. Fix: the limits take their widths from the vernier word (TB), and
the shared adder is one bit wider so that 50 |delta2| cannot wrap; in today's mode every value
is unchanged, so the limits give the same answers.
