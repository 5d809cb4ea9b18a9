# FINCAT design review table

One row for each finding of the plan's review (DR-1 to DR-11) and of its second review
(R2-1 to R2-3): where the fix is shown, the figure, and whether it holds. Figures are from
the schematic, `signoff run signoff/fincat.toml` (the run CI makes) unless another run is
named; nothing is extracted yet.

| finding | shown by | figure | holds |
|---|---|---|---|
| DR-1 cascode bias leg with no return path | fincat_bias gives the mirror's cascode bias from its IB_CASC leg (33 nA); the mirror has no self-biased loop. Sweep: first code at every corner; mirror bench: settling from EN_A | first_code_us 170.1 to 204.5 us at the four corners, 167.6 to 180.3 us in 10 samples; mirror settles to 0.01 % in 6.6 to 11.3 us (block bench, signoff sim at each corner) | yes |
| DR-2 pads entering calibration charged and unequal | every reset closes SA, SB with RA, RB; in calibration they open one clock before the ramp (rtl/fincat_ctrl.sv); the sweep starts with an enable dropped 5 us into conversion A, then enables again | offset_cal_pct_fs 0 at fast_hot (and at every corner) after the abort; path offset delta 0 ns at the corners | yes |
| DR-3 reset residue that depends on x | the unselected path keeps its sensor switch closed and its node reset; the sweep converts x = +0.5, +0.5, -0.5, -0.25, 0, +0.25 in a row, the sensor stepped while both paths are reset | INL 0 to 0.031 % FS, code error 0.256 to 0.317 % FS over the corners; a 3.8 pF side settles to 10 uV in 437 to 645 ns (switch bench) | yes |
| DR-4 calibration noise frozen into the offset | cal 1 runs two A/B pairs; the noise bench prints the frozen part beside the per-conversion figure | cal_noise_pct_fs 0.0192 (tt), 0.0173 (slow_hot) % FS rms, estimate | yes |
| DR-5 mirror noise budget under the thermal floor | the noise bench takes the noise current into X from the whole core, splitter included | mirror part of one crossing 7.4 ns (x = 0, tt, in the band above 1/(2(t1+t2))); the block bench's white-noise figure over a whole 38 us ramp is 11.7 ns at tt, 12.1 at fast_hot against the 11 ns budget, while the product row is met | product row yes; block budget missed by 0.7 to 1.1 ns (doc/design-notes.md) |
| DR-6 comparator noise over the wrong band | tools/noise_estimate.py integrates the input-referred density from 1/(2(t1+t2)) to 1/(2 td), td from a transient at 25 mV/us; its tests hold white and 1/f spectra to known integrals | noise_pct_fs 0.0315 (tt), 0.0288 (slow_hot) % FS rms; comparator part 4.8 ns a crossing at x = 0, tt | yes |
| DR-7 CI time | one whole-circuit deck (sweep) calibrates once and converts six points; 4 corners and 10 samples are 14 runs | 14 sweeps and 2 noise runs in 3 min 9 s on 8 cores; one sweep 9.5 simulated us per CPU second | yes |
| DR-8 INL budget's rounding line | sweep's end-point INL of integer codes | 0.031 % FS worst corner, 0.061 % FS worst mismatch sample (one LSB), limit 0.15 | yes |
| DR-9 gain error outside T0 | SA, SB at the pad ends; pad-side capacitance from the switch block 0.53 to 0.66 fF (switch bench), 1 fF of wire estimated in fincat_core | code_err_pct_fs 0.317 % FS worst (the gain comes mostly from the comparator's delay, see the datasheet) | yes |
| DR-10 open or bridged sensor gives a believable code | not built: the plausibility window and OVR come with the logic bench | - | pending (signoff/pending: ctrl_plausibility, ctrl_ovr) |
| DR-11 failed calibration neither repeated nor flagged | not built: calibration restart and the delta, T0 limits come with the logic bench | - | pending (signoff/pending: ctrl_cal_restart) |

## Second review (R2)

| finding | shown by | figure | holds |
|---|---|---|---|
| R2-1 the plan's T0 limit (20 % of tA) rejects its own nominal calibration: with Cp = 0.3 pF, T0 is 26 % of tA | held for the plan. The sweep prints T0/tA; the limit is not built yet, and its rule (from the largest extracted Cp plus the comparator delay, with margin, about 40 % of tA; both sides tested in the logic bench) stands in signoff/pending under ctrl_cal_restart | t0_over_ta_pct 3.6 to 5.4 % (schematic, Cp 25 fF) | not built yet |
| R2-2 frozen calibration noise can push the offset past 0.1 % FS while the offset rows pass | held for the plan. The project's own row cal_noise and the goal offset + 3 cal_noise <= 0.1 % FS (signoff/fincat.toml) | max(offset, offset_mismatch) + 3 x 0.0192 = 0.0575 % FS | yes |
| R2-3 the noise estimate leaves out the bias splitter | held for the plan. The noise bench drives the mirror from the transistor fincat_bias and takes the noise current into X from the whole core | noise_pct_fs 0.0315 % FS rms (tt) with the splitter in | yes |
