# FINCAT

FINCAT is a self-calibrating differential-capacitance-to-digital front end on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A 40 nA ramp charges each sensor capacitor
from 0 V to Vr = 0.4 V, one comparator marks the crossings, and a SystemVerilog controller
calibrates and divides the two times into a 12-bit two's-complement code of
N = (Ca - Cb)/(Ca + Cb), code = 2048 N. Current, threshold and comparator offset cancel in the
ratio; two calibrations at enable remove the paths' offset (cal 1, through a 2 pF cap_cmim) and
the internal node's charge and the comparator's delay (cal 2). With the bench sensor
(Ca, Cb = 2 pF (1 +- x), 0.5 pF pads) N = 0.8 x and the full scale is 1638 codes. With VER high
the controller runs a vernier mode: a ring oscillator beside the core, slightly slower than the
clock, times each crossing within its clock period in steps of T/K (1.25 ns at K = 8), and a
16-bit CODE_FINE = round(32768 N) comes beside CODE.

```
 bench: 1 uA -> IREF     VR 0.4 V           CLK 100 MHz, RST_N, EN
               |           |                      |
        +------v------+    |          +-----------v-----------------------------+
        | fincat_bias |    |          | fincat_ctrl (rtl/): sequencer, half-     |
        | NMOS splitter    |          | period counter, delta and T0, divider,  |
        +--+---+---+--+    |          | vernier mode (cal 0, residues, K count) |
           |   |   |       |          +----^---------^--------+-------+--------+
           |   |   |       |               |  CLK_S, PH       |  STOP, KSTART,
           |   |   |       |               |  +---------------+--+ TRIM, CLKV
           |   |   |       |               |  | fincat_vernier   |<-+
           |   |   |       |               +--| ring, detector   |<-- CMP (buffered)
           |   |   |       |               |  +------------------+
           |   |   |       |               |                  |
  IB_RAMP, |   |   | IB_CMP               CMP                  | SW[9:0], EN_A
  IB_CASC  |   |   |  +-----v---------+     |        (kit buffer cells)
        +--v---v-+ +->|fincat_        |-----+                   |
        | fincat_|    | comparator    |                         |
        | mirror |    +-----^---------+                         |
        | 40 nA  |----------+ X (ramp node)                     |
        +--------+          |   fincat_switches + Cc 2 pF <------+
                PADA -SA- NA -PA- X -PB- NB -SB- PADB
                           CA -- NC (Cc) -- CB ;  NMOS resets on X, NA, NB, NC
```

Files: `spice/` the blocks (one a file, each device's size with its reason; fincat_vernier is
not drawn yet), `layout/` one
Magic script a drawn block (bias splitter, mirror, switch matrix, comparator) on shared
procedures in layout/common.tcl, placing the kit's device generators, `rtl/` the controller and the behaviour of its clock gate, `model/` the real-number model of the analog core,
`benches/` the bench board and top, the whole-circuit, clock and noise decks, the block decks,
the model bench (with its extraction decks), the logic bench, the gate-level power bench and the VR load deck, `flow/` the stock OpenROAD
flow's configuration and constraints for the controller, `tools/` the measurement and
extraction code (tested in `tests/`), `signoff/` the configurations, the locked limits and
the pending list, `crossings/` the configuration of the corners' crossings, `doc/` the
datasheet, the design notes, the crossings' results and the review table
(doc/design_review.rst).

## Vernier mode

With VER high at enable, the controller times each crossing in steps of T/K instead of half
periods. The ring (spice/fincat_vernier.spice, a bias-free long-channel ring with binary
MOS-capacitor trim) starts on CMP's rise, after the kit buffer that the synchronisers see, and
runs at T_S = T (1 + 1/K); a kit flip-flop samples CLKV on each CLK_S rising edge. The
controller arms on a low sample and counts j, the CLK_S cycles to the first low-to-high step,
and stores K (periods + c) - j, with c = 1 for a crossing in the clock's high half or a
residue that wrapped past the start delay d0. Cal 0, after the 32 us settle and before cal 1,
searches the trim from the slowest setting and takes the first trim whose counted K lies in
8..64, but only after a trim that read K below 8, so a ring faster than the clock is refused.
K is counted again in the reset before each conversion, and a change of more than one count
restarts calibration with CAL_DONE low. CLKV is the clock gated on from CMP or KSTART until
the count is done. Resets last 2.4 us in this mode, to hold the residue, its conversion on the
shared adder and the K count. With VER low every stored count, code and VALID is as before
(the tt sweep gives the same 34 bench lines), and CODE_FINE is 16 CODE.

| port | direction | function |
|---|---|---|
| VER | in | vernier mode, taken at each enable |
| CODE_FINE[15:0] | out | round(32768 N) in vernier mode, 16 CODE otherwise; with each VALID |
| VER_EN, STOP, KSTART, TRIM[3:0], CLKV | out, to fincat_vernier | ring enable, stop (high except while armed), start from a clock edge for K counts, trim, gated clock |
| CLK_S, PH | in, from fincat_vernier | the ring, and CLKV sampled on its rising edges |

## Results

From `signoff run` on every configuration in signoff/ in the CI run of commit 791a970
(`.ci/run` in a clean clone with an empty HOME, 8 cores, about 40 minutes, of which the
controller's flow took the last 15). In signoff/fincat.toml the
analog core is the one extracted leaf (capacitance only): the four blocks and the wiring
between them as drawn in layout/fincat_core.tcl, with the controller's RTL acting in the run.
The sweep runs at the four corners and in 10 fixed-seed mismatch samples at each corner;
figures are the worst over them. Every figure of today's mode is the same as before the
vernier mode was added. The noise, cal_noise and the offset goals that add cal_noise come from
`signoff run signoff/fincat.toml` on commit 202d6f8 in a clean clone with an empty HOME, whose
noise estimate weighs each spectrum by the transfer function of t1 - t2; every other figure of
fincat.toml in that run is the same as below. Verdict: SIGNOFF OPEN for fincat, because three
goals of the project's own are missed (the offset from its distribution at slow_cold and at
fast_hot, and the worst sample plus three cal_noise), the controller's area row is missed with
the vernier mode, and the vernier sweep gives no figures; all stand in signoff/pending. The
five drawn blocks' configurations, the core's included, end in SIGNOFF PASS, and
fincat_vernier in SIGNOFF OPEN: every row met on its schematic, and the block not drawn yet.
In the CI run of 791a970 the planted fault logic_delta_sign did not apply to the changed
controller; its patch was then made anew on it (the logic bench gives 5 failures with it on a
copy).

| row | figure | limit | corners | source | status |
|---|---|---|---|---|---|
| offset | 0 % FS; before rounding at most 0.0063 % FS (tt) | <= 0.1 | all four | extracted core | met |
| offset_mismatch | at most 1 code, 0.061 % FS, in 40 samples; before rounding up to 0.049 % FS, uncalibrated up to 0.085 % FS | <= 0.1 | all four, 10 samples each | extracted core | met |
| inl | 0 % FS at every corner | <= 0.15 | all four | extracted core | met |
| conversion_time | 61.36 us (slow_hot); 53.05 us at tt | <= 75 | all four | extracted core | met |
| first_code | 235.2 us (slow_hot); 198.1 us at tt | <= 300 | all four | extracted core | met |
| supply_current | 3.50 uA analog | <= 8 | tt | extracted core | met |
| noise | 0.0410 % FS rms (tt), 0.0371 (slow_hot) | <= 0.05 | tt, slow_hot | extracted core, estimate from .noise | met |
| model_agreement | 0.0389 % FS (slow_cold); 0.0025 to 0.0389 | <= 0.1 | all four | model against extracted core | met |
| function_tt | 0.317 % FS | <= 1 | tt | extracted core | met |
| function | 0.317 % FS at every corner | <= 1 | all four | extracted core | met |
| logic_bench | 0 failures in 53 cases | 0 | - | RTL around the model, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| logic_vernier (own) | 0 failures in 15 cases | 0 | - | RTL around the models of the core and the ring, Icarus | met |
| vernier_offset, _inl, _conversion_time, _first_code, _function, _fine_offset, _fine_inl (own) | no value: the vernier sweep stops with 'timestep too small' at a ring start | as the specification's rows | tt, slow_cold | extracted core, vernier schematic | not measured (pending) |
| flow_setup, flow_hold, flow_route | +0.614 ns, +0.101 ns, 0 violations | >= 0, >= 0, 0 | - | routed controller, slow and fast Liberty, 5 % derate | met |
| offset_stretch (stretch) | 0.061 % FS in 5 of 40 samples (slow_cold sample 2 worst) | <= 0.05 | all four, 10 samples each | extracted core | missed |
| model_inl_stretch (stretch) | 0.0217 % FS (fast_hot), 129 points before rounding | <= 0.05 | all four | model | met |
| cal_noise (own, stretch) | 0.0251 % FS rms (tt), 0.0224 (slow_hot) | <= 0.033 | tt, slow_hot | extracted core, estimate from .noise | met |
| goal: worst sample before rounding + 3 cal_noise | 0.1247 % FS (fast_hot sample 4, 0.0495) | <= 0.1 | - | extracted core | missed (pending) |
| goals: \|mean\| + 3 sqrt(sigma^2 + cal_noise^2) | 0.080 (tt), 0.104 (slow_cold), 0.092 (slow_hot), 0.117 (fast_hot) % FS | <= 0.1 | each corner, 10 samples | extracted core | missed at slow_cold and fast_hot (pending) |
| clock_edge (own) | 0 half periods at slow_cold | 0 | slow_cold | extracted core | met |
| controller_power (own) | 164.2 uW over a conversion in today's mode, from the controller's own gate-level activity | <= 190 | typical Liberty | routed | met |
| controller_annotated (own) | 100 % of pins | >= 99 | typical Liberty | routed | met |
| controller_area (own) | 53,627 um2 of cells before fill, with the vernier mode | <= 34,000 | - | routed | missed (pending) |
| controller_area_target (own, stretch) | 53,627 um2 | <= 12,000 | - | routed | missed (pending) |
| ramp_current (own) | 34.89 nA (slow_hot); 40.52 at tt | >= 28.5 | all four | extracted core, model bench | met |
| comparator_delay (own) | 464.3 ns (slow_hot) at 10 mV/us; 418.3 at tt | <= 500 | all four | extracted core, model bench | met |

The drawn blocks and the core, each from `signoff run signoff/fincat_BLOCK.toml` in the same CI
run (extracted, four corners):

| block | size (um) | DRC, LVS | own row | worst figure | limit |
|---|---|---|---|---|---|
| fincat_bias | 30.3 x 16.5 | 0 errors, 26 devices match | ib_ramp: IB_RAMP leg into a diode of the mirror's input units | 35.92 nA (slow_hot) | >= 28.5 nA |
| fincat_mirror | 27.2 x 15.2 | 0 errors, match | mirror_settle: ramp current within 0.01 % after EN_A | 14.6 us (fast_hot) | 30 us |
| fincat_switches | 60.8 x 55.6 | 0 errors, match | sensor_reset: 3.8 pF sensor side from 0.4 V after 1 us of reset; path_residual: what cal 1 leaves of the paths' difference at x = 0, 10 samples a corner; path_node_match, path_charge_match | 4.34 uV; 0.0514 % FS; 0.0017 fF; 0.0023 fC (fast_hot, tt) | 10 uV; 0.1 % FS; 0.4 fF; 0.2 fC |
| fincat_comparator | 30.2 x 23.6 | 0 errors, match | td_spread: delay at 10 mV/us less that at 130 mV/us | 294 ns (slow_hot) | 400 ns |
| fincat_core | 75.2 x 103.0 | 0 errors, 123 devices and 18 ports match | core_path_match: conversion A against conversion B at x = 0 on the core alone | 0.4 ns (tt) | 8 ns |

The vernier, from `signoff run signoff/fincat_vernier.toml` in the same CI run, on its
schematic (block bench benches/vernier.sp; K, d0 and the trim in 10 samples at each corner):

| row | figure | limit |
|---|---|---|
| k_pick: K at the trim that cal 0 takes | 8.06 to 12.65 over the 40 samples | 8 to 64 |
| d0: start delay with the detector's offset | 1.52 to 2.87 ns over the 40 samples | 1.25 to 3.75 ns |
| trim_step: largest step between adjacent trims | 0.606 ns (slow_hot) | 0.7 ns |
| dnl: the step's linearity over a crossing phase swept across one period | 0.092 step (slow_cold) | 0.5 step |
| mean_current: stopped current plus running current over (4K + 6) T_S a 60 us conversion | 0.389 uA (fast_hot) | 0.5 uA |
| stopped_current: EN high, the ring stopped | 182 nA (fast_hot, leakage) | 300 nA |
| off_current: EN low | 1.59 nA (fast_hot) | 5 nA |

With K between 8 and 12.6 the vernier's step T/K is 0.79 to 1.25 ns, against the 5 ns half
period of today's mode. The vernier mode's codes on the whole circuit are not measured yet:
its sweep deck (benches/sweep_vernier.sp) stops with 'timestep too small' at a ring start, at
tt and at slow_cold, before its first code (design notes). The mode is shown at typical by the
logic bench around the ring's model: cal 0 takes trim 3 and K = 9 on the model's tt ring; a
crossing swept over one period in 0.1 ns steps gives a count that rises by 9, never falls and
stays within 0.81 steps of its line; K near 8 and near 64, a ring already faster than the
clock, a ring drifting by 0.5 % and 0.2 %, and a detector stuck high or low each give the
expected codes or ERR, every CODE and CODE_FINE exact against its stored counts.

The extracted core carries 371.5 fF of wiring, 104 fF more than its four blocks extracted
alone (267 fF), and 1.82 fF on each pad, alike. X is one Metal3 run of about 34 um
from the switch matrix to IOUT and INP; the control lines leave the matrix downward and run in
mirrored columns outside the blocks to the bottom edge; PADA and PADB leave at the matrix's
side edges alike (design notes, fincat_core).

Four planted faults are caught, each by a margin that the review table prints: in
fincat_comparator.toml the Miller capacitor drawn 8u x 8u where 4u x 4u was meant, in
schematic and layout (td_spread 525 to 596 ns against 400 at every corner), and a dropped via
stack at its bottom plate (LVS); in fincat.toml the reference diode's units of the drawn bias
0.3 um wide where 0.15 um was meant, in schematic and layout (ramp_current 18.7 to 26.8 nA
against at least 28.5 at every corner), and a sign slip in the delta correction (logic_bench
5 failures). The cells and the core are drawn in doc/layout.png (tools/plot_layout.py).

The controller draws 164.2 uW over a conversion at typical (1.2 V, 25 C) in today's mode,
against 3,005 uW before it was made lean; during a ramp its clock tree and gates take
60.3 uW, the period counter 37.9 uW, the CMP synchronisers 21.1 uW, the sequencer 0.01 uW
and the rest 40.5 uW (flow bench). With the analog 4.2 uW the front end draws about 168 uW,
8.9 nJ over the 53.05 us conversion period at x = +0.5. Other figures of the same run:
calibrated full scale 1628 codes against 1638.4 ideal; T0/tA 4.4 to 6.2 %; the routed
controller has 4,856 cells, 280 of them flip-flops, and 15 clock gates. The corners' crossings are in doc/crossings.md, the datasheet in
doc/datasheet.md. The VR load deck (`make vr-load`, tt) was not rerun on the extracted core;
its figures in the datasheet are from an earlier run with schematic cells.

## Use

Two commands on a fresh machine of this kind (Debian with ngspice 45, Verilator, Icarus
Verilog, Magic, Netgen, KLayout, yosys and OpenROAD with the stock flow under $FLOW_HOME, the
IHP kit under $PDK_ROOT and `signoff`):

    make sweep        # the main job: the whole circuit at tt, printing each code
    bash .ci/run      # installs the Python packages the tests use, then runs `make test`

`make test` is the test command: pytest on the measurement code, then `make layout` and
`signoff run` whole on each configuration in signoff/. `make sweep CORNER=slow_hot` runs
another corner; `make vr-load` runs the VR load deck at three source resistances; `make crossings` runs the corners' crossings, outside CI; `make sweep-vernier-corners` runs the vernier sweep at the corners and in the samples that CI leaves out (it stops where the CI runs stop, see Results).

The project needs the machine's sign-off command, `signoff` (read `signoff help`); it is not
part of this repository and nothing here replaces or wraps its checks. The last line of each
`signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending, which CI prints.
