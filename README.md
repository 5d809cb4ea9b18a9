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

Files: `spice/` the blocks (one a file, each device's size with its reason), `rtl/` the
controller, `benches/` the bench top, the whole-circuit and noise decks and the block decks,
`tools/` the measurement code (tested in `tests/`), `signoff/` the configuration, the locked
limits and the pending list, `doc/` the datasheet, the design notes and the review table.

## Results

From `signoff run signoff/fincat.toml` (the run CI makes; schematic of every block, the
controller's RTL acting in the run; no block is drawn yet, so nothing is extracted). Verdict:
SIGNOFF OPEN, every binding row below met except those not built, which stand in
signoff/pending. The sweep bench runs at the four corners and in 10 fixed-seed mismatch
samples at tt; figures are the worst over them.

| row | figure | limit | corners | source | run | status |
|---|---|---|---|---|---|---|
| offset | 0 % FS (uncalibrated: 0 % FS) | <= 0.1 | tt, slow_cold, slow_hot, fast_hot | schematic | signoff run, sweep | met on the schematic; the extracted core is pending (not drawn) |
| offset_mismatch | 0 % FS in all 10 samples (calibrated path offset delta -10 to +10 ns, under half an LSB) | <= 0.1 | tt, 10 samples | schematic | signoff run, sweep | met on the schematic |
| inl | 0.031 % FS (fast_hot); 0.061 % FS worst mismatch sample | <= 0.15 | all four | schematic | signoff run, sweep | met on the schematic; extracted pending |
| conversion_time | 60.84 us (slow_hot); 52.76 us at tt | <= 75 | all four | schematic | signoff run, sweep | met |
| first_code | 204.5 us (slow_hot); 173.94 us at tt | <= 300 | all four | schematic | signoff run, sweep | met |
| supply_current | 3.50 uA analog (digital buffers 0.007 uA) | <= 8 | tt | schematic | signoff run, sweep | met |
| noise | 0.0315 % FS rms (tt), 0.0288 (slow_hot) | <= 0.05 | tt, slow_hot | schematic, estimate from .noise | signoff run, noise | met |
| model_agreement | not measured | <= 0.1 | all four | model | - | pending: no model yet |
| function_tt | 0.317 % FS | <= 1 | tt | schematic | signoff run, sweep | met |
| function | 0.317 % FS (tt, slow_cold, slow_hot); 0.256 (fast_hot) | <= 1 | all four | schematic | signoff run, sweep | met |
| logic_bench, logic_reset | not measured | 0 | - | RTL | - | pending: no logic bench yet |
| flow_setup, flow_hold, flow_route | not measured | >= 0, >= 0, 0 | - | routed netlist | - | pending: no flow yet |
| offset_stretch (stretch) | 0 % FS | <= 0.05 | tt, 10 samples | schematic | signoff run, sweep | met, gates nothing |
| model_inl_stretch (stretch) | not measured | <= 0.05 | - | model | - | no model yet |
| cal_noise (the project's own, stretch) | 0.0192 % FS rms (tt), 0.0173 (slow_hot) | printed | tt, slow_hot | schematic, estimate from .noise | signoff run, noise | printed |
| goal offset + 3 cal_noise | 0.0575 % FS | <= 0.1 | - | schematic | signoff run, goals | met |

Other figures of the same run: calibrated full scale 1628 codes (fast_hot 1630) against 1638.4
ideal, a gain of -0.6 % of reading from the comparator's slower delay on the sensor ramps than
in cal 2; T0/tA (cal 2 over one cal 1 ramp) 3.6 to 5.4 %; ramp node capacitance Cp (X with
NA) 25 fF at tt (noise bench); the sweep's codes are drawn in doc/transfer.png. One sweep
simulates 900 us (the last code at 575.7 us at tt) in 94.6 s of ngspice analysis at tt, about
9.5 simulated us per CPU second, with 14 sweeps sharing the 8 cores; the whole `signoff run`
took 3 min 9 s on 8 cores. The datasheet is doc/datasheet.md.

## Use

Two commands on a fresh machine of this kind (Debian with ngspice 45, Verilator, the IHP kit
under $PDK_ROOT and `signoff`):

    make sweep        # the main job: the whole circuit at tt, printing each code
    bash .ci/run      # installs the Python packages the tests use, then runs `make test`

`make test` is the test command: pytest on the measurement code, then `signoff run` whole on
each configuration in signoff/. `make sweep CORNER=slow_hot` runs another corner.

The project needs the machine's sign-off command, `signoff` (read `signoff help`); it is not
part of this repository and nothing here replaces or wraps its checks. The last line of each
`signoff run` is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed stands in signoff/pending, which CI prints.
