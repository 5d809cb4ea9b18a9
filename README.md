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

Files: `spice/` the blocks (one a file, each device's size with its reason), `layout/` one
Magic script a drawn block (bias splitter, mirror, switch matrix, comparator) on shared
procedures in layout/common.tcl, placing the kit's device generators, `rtl/` the controller and the behaviour of its clock gate, `model/` the real-number model of the analog core,
`benches/` the bench board and top, the whole-circuit, clock and noise decks, the block decks,
the model bench (with its extraction decks), the logic bench, the gate-level power bench and the VR load deck, `flow/` the stock OpenROAD
flow's configuration and constraints for the controller, `tools/` the measurement and
extraction code (tested in `tests/`), `signoff/` the configurations, the locked limits and
the pending list, `crossings/` the configuration of the corners' crossings, `doc/` the
datasheet, the design notes, the crossings' results and the review table
(doc/design_review.rst).

## Results

From `signoff run signoff/fincat.toml` in the CI run of commit 67d089a (`.ci/run` in a clean
clone with an empty HOME, 8 cores), repeated on commit 6247cbc with the same figures in
999 s: the mirror, the switch matrix and the
comparator simulated from their extracted layout (capacitance only), fincat_bias and the core's
wiring as schematic with estimated wire loads, the controller's RTL acting in the run. The
sweep runs at the four corners and in 10 fixed-seed mismatch samples at each corner; figures
are the worst over them. Verdict: SIGNOFF OPEN, because one goal of the project's own is
missed and stands in signoff/pending (offset from its distribution at fast_hot); the three
drawn blocks' configurations end in SIGNOFF PASS.

| row | figure | limit | corners | source | status |
|---|---|---|---|---|---|
| offset | 0 % FS; before rounding at most 0.019 % FS (tt) | <= 0.1 | all four | extracted | met |
| offset_mismatch | at most 1 code, 0.061 % FS, in 40 samples; before rounding up to 0.037 % FS, uncalibrated up to 0.117 % FS | <= 0.1 | all four, 10 samples each | extracted | met |
| inl | 0.046 % FS (slow_cold), 0 elsewhere | <= 0.15 | all four | extracted | met |
| conversion_time | 61.65 us (slow_hot); 53.3 us at tt | <= 75 | all four | extracted | met |
| first_code | 208.7 us (slow_hot); 177.1 us at tt | <= 300 | all four | extracted | met |
| supply_current | 3.50 uA analog | <= 8 | tt | extracted | met |
| noise | 0.0313 % FS rms (tt), 0.0287 (slow_hot) | <= 0.05 | tt, slow_hot | extracted, estimate from .noise | met |
| model_agreement | 0.0315 % FS (slow_cold); 0.0033 to 0.0315 | <= 0.1 | all four | model against extracted | met |
| function_tt | 0.317 % FS | <= 1 | tt | extracted | met |
| function | 0.317 % FS at every corner | <= 1 | all four | extracted | met |
| logic_bench | 0 failures in 51 cases | 0 | - | RTL around the model, Icarus | met |
| logic_reset | 0 unknown outputs | 0 | - | RTL, Icarus | met |
| flow_setup, flow_hold, flow_route | +1.138 ns, +0.102 ns, 0 violations | >= 0, >= 0, 0 | - | routed controller, slow and fast Liberty, 5 % derate | met |
| offset_stretch (stretch) | 0.061 % FS in 8 of 40 samples (fast_hot sample 5 worst) | <= 0.05 | all four, 10 samples each | extracted | missed |
| model_inl_stretch (stretch) | 0.0214 % FS (fast_hot), 129 points before rounding | <= 0.05 | all four | model | met |
| cal_noise (own, stretch) | 0.0191 % FS rms (tt), 0.0173 (slow_hot) | <= 0.033 | tt, slow_hot | extracted, estimate from .noise | met |
| goal: worst sample before rounding + 3 cal_noise | 0.0946 % FS | <= 0.1 | - | extracted | met |
| goals: \|mean\| + 3 sqrt(sigma^2 + cal_noise^2) | 0.0756 (tt), 0.0898 (slow_cold), 0.0763 (slow_hot), 0.106 (fast_hot) % FS | <= 0.1 | each corner, 10 samples | extracted | missed at fast_hot (pending) |
| clock_edge (own) | 0 half periods at slow_cold | 0 | slow_cold | extracted | met |
| controller_power (own) | 165.3 uW over a conversion, from the controller's own gate-level activity | <= 190 | typical Liberty | routed | met |
| controller_annotated (own) | 100 % of pins | >= 99 | typical Liberty | routed | met |
| controller_area (own) | 33,034 um2 of cells before fill | <= 34,000 | - | routed | met |
| controller_area_target (own, stretch) | 33,034 um2 | <= 12,000 | - | routed | missed (pending) |
| ramp_current (own) | 34.89 nA (slow_hot); 40.53 at tt | >= 28.5 | all four | extracted, model bench | met |
| comparator_delay (own) | 461.9 ns (slow_hot) at 10 mV/us; 414.9 at tt | <= 500 | all four | extracted, model bench | met |

The drawn blocks, each from `signoff run signoff/fincat_BLOCK.toml` in the same CI run
(extracted, four corners):

| block | size (um) | DRC, LVS | own row | worst figure | limit |
|---|---|---|---|---|---|
| fincat_mirror | 27.2 x 15.2 | 0 errors, match | mirror_settle: ramp current within 0.01 % after EN_A | 14.6 us (fast_hot) | 30 us |
| fincat_switches | 60.8 x 55.6 | 0 errors, match | sensor_reset: 3.8 pF sensor side from 0.4 V after 1 us of reset; path_residual: what cal 1 leaves of the paths' difference at x = 0, 10 samples a corner; path_node_match, path_charge_match | 4.34 uV; 0.0514 % FS; 0.0017 fF; 0.0023 fC (fast_hot, tt) | 10 uV; 0.1 % FS; 0.4 fF; 0.2 fC |
| fincat_comparator | 30.2 x 23.6 | 0 errors, match | td_spread: delay at 10 mV/us less that at 130 mV/us | 294 ns (slow_hot) | 400 ns |

Four planted faults are caught: in fincat_comparator.toml the Miller capacitor drawn twice its
size in schematic and layout (td_spread 413 ns at slow_hot) and a dropped via stack at its
bottom plate (LVS); in fincat.toml an IB_RAMP leg of eight units where five were meant
(ramp_current 24.7 nA at slow_hot) and a sign slip in the delta correction (logic_bench 4
failures). The cells are drawn in doc/layout.png (tools/plot_layout.py).

The controller draws 165.3 uW over a conversion at typical (1.2 V, 25 C) against 3,005 uW
before it was made lean; during a ramp its clock tree and gates take 50.6 uW, the period
counter 36.3 uW, the CMP synchronisers 21.2 uW, the sequencer 0.01 uW and the rest 54.5 uW
(flow bench). With the analog 4.2 uW the front end draws about 170 uW, 9.0 nJ a conversion
at x = 0. Other figures of the same run: calibrated full scale 1628 codes against 1638.4
ideal; T0/tA 5.5 to 7.5 %; the routed controller has 2,897 cells, 185 of them flip-flops.
The clock deck takes under 3 minutes at slow_cold. The corners' crossings are in
doc/crossings.md, the datasheet in doc/datasheet.md. The VR load deck (`make vr-load`, tt,
schematic cells) holds every code within one code with VR behind up to 1 MOhm and 10 pF.

## Use

Two commands on a fresh machine of this kind (Debian with ngspice 45, Verilator, Icarus
Verilog, Magic, Netgen, KLayout, yosys and OpenROAD with the stock flow under $FLOW_HOME, the
IHP kit under $PDK_ROOT and `signoff`):

    make sweep        # the main job: the whole circuit at tt, printing each code
    bash .ci/run      # installs the Python packages the tests use, then runs `make test`

`make test` is the test command: pytest on the measurement code, then `make layout` and
`signoff run` whole on each configuration in signoff/. `make sweep CORNER=slow_hot` runs
another corner; `make vr-load` runs the VR load deck at three source resistances; `make crossings` runs the corners' crossings, outside CI.

The project needs the machine's sign-off command, `signoff` (read `signoff help`); it is not
part of this repository and nothing here replaces or wraps its checks. The last line of each
`signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending, which CI prints.
