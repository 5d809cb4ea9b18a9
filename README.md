# FINCAT

FINCAT is a self-calibrating differential-capacitance-to-digital front end on IHP SG13G2
(sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C). A 40 nA ramp charges each sensor capacitor
from 0 V to Vr = 0.4 V, one comparator marks the crossings, and a SystemVerilog controller
calibrates and divides the two times into a 12-bit two's-complement code of
N = (Ca - Cb)/(Ca + Cb), code = 2048 N. Current, threshold and comparator offset cancel in the
ratio; two calibrations at enable remove the paths' offset (cal 1, through a 2 pF cap_cmim) and
the internal node's charge and the comparator's delay (cal 2). With the bench sensor
(Ca, Cb = 2 pF (1 +- x), 0.5 pF pads) N = 0.8 x and the full scale is 1638 codes.

```
 bench: 1 uA -> IREF     VR 0.4 V           CLK 100 MHz, RST_N, EN
               |           |                      |
        +------v------+    |          +-----------v-----------------------------+
        | fincat_bias |    |          | fincat_ctrl (rtl/): sequencer, half-     |
        | NMOS splitter    |          | period counter, delta and T0, divider   |
        +--+---+---+--+    |          +----^-------------------+----------------+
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

Files: `spice/` the blocks (one a file, each device's size with its reason), `layout/` the
Magic script that draws the mirror, the switch matrix and the comparator from the kit's device
generators, `rtl/` the controller, `model/` the real-number model of the analog core,
`benches/` the bench board and top, the whole-circuit, clock and noise decks, the block decks,
the model bench (with its extraction decks) and the logic bench, `flow/` the stock OpenROAD
flow's configuration and constraints for the controller, `tools/` the measurement and
extraction code (tested in `tests/`), `signoff/` the configurations, the locked limits and
the pending list, `crossings/` the configuration of the corners' crossings, `doc/` the
datasheet, the design notes, the crossings' results and the review table
(doc/design_review.rst).

## Results

From `signoff run signoff/fincat.toml`, the run that CI makes: the mirror, the switch matrix
and the comparator simulated from their extracted layout (capacitance only), fincat_bias and
the core's wiring as schematic with estimated wire loads, the controller's RTL acting in the
run. Verdict: SIGNOFF PASS, with signoff/pending empty; the three drawn blocks' configurations
also end in SIGNOFF PASS. The sweep runs at the four corners and in 10 fixed-seed mismatch
samples at each corner; figures are the worst over them. The offset rows and the switch
matrix's rows below come from `signoff sim signoff/fincat.toml sweep --samples 10` at the four
corners and `signoff run signoff/fincat_switches.toml` on the mended switch matrix; the other
rows are from the CI run before that change and were not rerun here.

| row | figure | limit | corners | source | status |
|---|---|---|---|---|---|
| offset | 0 % FS; before rounding 0.0063 % FS (tt), 0 elsewhere | <= 0.1 | all four | extracted | met |
| offset_mismatch | at most 1 code, 0.061 % FS, in 40 samples; before rounding up to 0.037 % FS, uncalibrated up to 0.117 % FS | <= 0.1 | all four, 10 samples each | extracted | met |
| inl | 0 % FS at the corners | <= 0.15 | all four | extracted | met |
| conversion_time | 61.27 us (slow_hot); 53.13 us at tt | <= 75 | all four | extracted | met |
| first_code | 206.77 us (slow_hot); 175.95 us at tt | <= 300 | all four | extracted | met |
| supply_current | 3.50 uA analog | <= 8 | tt | extracted | met |
| noise | 0.0312 % FS rms (tt), 0.0286 (slow_hot) | <= 0.05 | tt, slow_hot | extracted, estimate from .noise | met |
| model_agreement | 0.0147 % FS (slow_cold); 0.0014 to 0.0147 | <= 0.1 | all four | model against extracted | met |
| function_tt | 0.317 % FS | <= 1 | tt | extracted | met |
| function | 0.317 % FS at every corner | <= 1 | all four | extracted | met |
| logic_bench | 0 failures in 51 cases | 0 | - | RTL around the model, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| flow_setup, flow_hold, flow_route | +1.137 ns, +0.114 ns, 0 violations | >= 0, >= 0, 0 | - | routed controller, slow and fast Liberty, 5 % derate | met |
| offset_stretch (stretch) | 0 % FS | <= 0.05 | tt, 10 samples | extracted | met |
| model_inl_stretch (stretch) | 0.0207 % FS (tt), 129 points before rounding | <= 0.05 | all four | model | met |
| cal_noise (own, stretch) | 0.0190 % FS rms (tt), 0.0172 (slow_hot) | printed | tt, slow_hot | extracted, estimate from .noise | printed |
| goal offset before rounding + 3 cal_noise | 0.037 + 3 x 0.0190 = 0.094 % FS (cal_noise from the earlier CI run) | <= 0.1 | - | extracted | met |
| clock_edge (own) | 0 half periods at slow_cold | 0 | slow_cold | extracted | met |
| ramp_current (own) | 35.05 nA (slow_hot); 40.59 at tt | >= 28.5 | all four | extracted, model bench | met |
| comparator_delay (own) | 460.8 ns (slow_hot) at 10 mV/us; 414.9 at tt | <= 500 | all four | extracted, model bench | met |

The drawn blocks, each from `signoff run signoff/fincat_BLOCK.toml` (extracted, four corners):

| block | size (um) | DRC, LVS | own row | worst figure | limit |
|---|---|---|---|---|---|
| fincat_mirror | 27.2 x 15.2 | 0 errors, match | mirror_settle: ramp current within 0.01 % after EN_A | 14.6 us (fast_hot) | 30 us |
| fincat_switches | 60.8 x 55.6 | 0 errors, match | sensor_reset: 3.8 pF sensor side from 0.4 V after 1 us of reset; path_residual: what cal 1 leaves of the paths' difference at x = 0, 10 samples a corner; path_node_match, path_charge_match | 4.34 uV; 0.0514 % FS; 0.0017 fF; 0.0023 fC (fast_hot, tt) | 10 uV; 0.1 % FS; 0.4 fF; 0.2 fC |
| fincat_comparator | 30.2 x 23.6 | 0 errors, match | td_spread: delay at 10 mV/us less that at 130 mV/us | 294 ns (slow_hot) | 400 ns |

Four planted faults are caught: in fincat_comparator.toml the Miller capacitor drawn twice its
size in schematic and layout (td_spread 413 ns at slow_hot) and a dropped via stack at its
bottom plate (LVS); in fincat.toml an IB_RAMP leg of eight units where five were meant
(ramp_current 25.4 nA at tt) and a sign slip in the delta correction (logic_bench 4
failures). The cells are drawn in doc/layout.png (tools/plot_layout.py).

Other figures of the same run: calibrated full scale 1628 codes against 1638.4 ideal, a gain of
-0.6 % of reading from the comparator's longer delay on the sensor ramps than in cal 2; T0/tA
5.1 to 7.1 %; the routed controller has 3,574 cells and draws 2.26 mW at OpenSTA's default
activity. One sweep simulates 580 us in about 63 s of CPU; the model bench takes about a
minute a corner; the clock deck, with its analog clock, takes 1,593 s of CPU at slow_cold and
sets the length of the run. `.ci/run` in a fresh clone took 1,939 s on 8 cores. The corners'
crossings are in doc/crossings.md, the datasheet in doc/datasheet.md.

## Use

Two commands on a fresh machine of this kind (Debian with ngspice 45, Verilator, Icarus
Verilog, Magic, Netgen, KLayout, yosys and OpenROAD with the stock flow under $FLOW_HOME, the
IHP kit under $PDK_ROOT and `signoff`):

    make sweep        # the main job: the whole circuit at tt, printing each code
    bash .ci/run      # installs the Python packages the tests use, then runs `make test`

`make test` is the test command: pytest on the measurement code, then `make layout` and
`signoff run` whole on each configuration in signoff/. `make sweep CORNER=slow_hot` runs
another corner; `make crossings` runs the corners' crossings, outside CI.

The project needs the machine's sign-off command, `signoff` (read `signoff help`); it is not
part of this repository and nothing here replaces or wraps its checks. The last line of each
`signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending, which CI prints.
