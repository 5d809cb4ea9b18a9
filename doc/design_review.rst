FINCAT design review
====================

The plan was reviewed before design work (DR-1 to DR-11), again after its first revision
(R2), after the first circuit landed (R3) and before the core was drawn (R4). Each row gives
the failing case, its severity, the fix, where the fix is shown and whether it holds.

Figures come from ``signoff run signoff/fincat.toml`` (the run that CI makes) with the mirror,
the switch matrix and the comparator extracted from their layout and fincat_bias as a
schematic, unless another run is named. The block rows come from each block's own
configuration, ``signoff run signoff/fincat_BLOCK.toml``, also extracted.

Severity: high, the converter gives a wrong or no result; medium, a limit or budget is missed
or a check cannot see a fault; low, documentation or margin.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - DR-1 The cascode bias leg had no return path, so zero current was a stable state.
     - high
     - fincat_bias gives the cascode bias from its IB_CASC leg (33 nA); the mirror has no
       self-biased loop.
     - Sweep: first code at every corner. Mirror bench: settling from EN_A, row
       mirror_settle of fincat_mirror.toml.
     - first code 172.1 to 206.8 us; settling 8.65 to 14.6 us (limit 30)
     - yes
   * - DR-2 Pads entered calibration charged and unequal after an abort.
     - high
     - Every reset closes SA, SB with RA, RB; in calibration they open one clock before the
       ramp.
     - Sweep: an enable dropped 5 us into conversion A, then a new enable; offset at
       fast_hot.
     - offset 0 % FS at fast_hot, 0 at every corner
     - yes
   * - DR-3 The reset residue on the sensor depended on x.
     - medium
     - First the unselected path kept its sensor switch closed and its node reset. Since the
       switch matrix was mended for the offset in mismatch (R5-7), the idle sensor floats at
       the end of its own ramp, and its 1 us reset is fast enough from 0.4 V.
     - Sweep: six conversions in a row, each side stepped while its path is reset; switch
       bench: row sensor_reset (3.8 pF from 0.4 V, 1 us of reset).
     - INL up to 0.046 % FS (fast_hot, 10 samples, extracted); residue 4.34 uV at fast_hot, extracted (limit 10)
     - yes
   * - DR-4 Calibration noise is frozen into the offset.
     - medium
     - Two cal 1 pairs averaged; the noise bench prints the frozen part.
     - Noise bench, tt and slow_hot (estimate from .noise).
     - cal_noise 0.0251 (tt), 0.0224 (slow_hot) % FS rms
     - yes
   * - DR-5 The mirror's noise budget was under the thermal floor.
     - medium
     - Mirror budget 11 ns a 38 us ramp; the noise row is the worst of x = 0 and +0.5.
     - Noise bench with the whole core; mirror bench sigmat_38us_ns.
     - noise 0.0410 (tt), 0.0371 (slow_hot) % FS rms; mirror alone 11.3 ns (extracted, tt) against 11
     - product row yes; block budget missed by 0.3 ns (design notes)
   * - DR-6 The comparator's noise was integrated over the wrong band.
     - high
     - Input noise up to 1/(2 td), weighted by the difference of the two crossings; tests on
       white and 1/f spectra.
     - Noise bench; tests/test_noise_estimate.py.
     - comparator part of one crossing 5.1 ns at x = 0, tt
     - yes
   * - DR-7 Seventy whole-circuit transients would not fit in CI.
     - medium
     - One sweep deck calibrates once and converts six points; 14 runs.
     - CI's total time, printed by .ci/run.
     - whole signoff run of fincat.toml 27 min 36 s on 8 cores, of which the clock deck (R3-3) takes 25 min; the 14 sweeps take about 4 min
     - yes
   * - DR-8 The INL budget's rounding line was 0.03 instead of 0.061 % FS.
     - low
     - Budget rewritten with 0.061 for rounding.
     - Sweep INL at the corners and in 10 samples.
     - 0 % FS at the corners, 0.046 % FS in the samples (limit 0.15)
     - yes
   * - DR-9 Capacitance on the pad side of SA, SB is outside T0, and the I R limit was false.
     - medium
     - SA, SB at the pad ends; at most 5 fF on the pad side; switches sized for settling.
     - Switch bench cpad_ff; sweep code error.
     - pad side 1.57 to 1.69 fF drawn; code error 0.317 % FS (limit 1)
     - yes
   * - DR-10 An open or bridged sensor gave a believable code.
     - high
     - ERR when t1 + t2 - T0 is outside 1.75 to 3.25 times tA - t0a; OVR beyond +-1024.
     - Logic bench (model in Icarus): sensor A open, side B open, both open, pads bridged,
       7 pF in all, codes at x = -0.7, +0.65, +0.7.
     - window ratios 1.49, 1.24, 0.01, time-out, 3.45: ERR and no code in each; OVR at
       -0.7, +0.65, +0.7 only; 0 failures
     - yes
   * - DR-11 A failed calibration was neither repeated nor flagged.
     - high
     - A calibration error restarts calibration with CAL_DONE low; delta and T0 held to
       limits; ERR clears only with CAL_DONE high.
     - Logic bench: CMP high at the start of each of the six calibration ramps, a time-out in
       cal 2 A, \|delta\| over 2 % of tA, an abort in every phase.
     - every case restarts and recovers with a correct code; 0 failures
     - yes

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R2-1 The plan's T0 limit (20 % of tA) rejects its own calibration when Cp is 0.3 pF.
     - high
     - The limit is set from the largest extracted Cp plus the comparator's delay, about
       40 % of tA, both sides tested.
     - Sweep t0_over_ta_pct; logic bench with the model's cal 2 capacitance moved to each
       side of the limit.
     - T0/tA 5.1 to 7.1 % extracted; 39.80 % accepted, 40.18 % refused and restarted
     - yes
   * - R2-2 Frozen calibration noise can push the offset past 0.1 % FS while the offset rows
       pass.
     - medium
     - Goal: offset before rounding plus three times cal_noise at most 0.1 % FS.
     - Goal offset_3cal_noise_pct_fs of fincat.toml.
     - 0.0495 + 3 x 0.0251 = 0.125 % FS (run of fincat.toml on 202d6f8)
     - the goal stands; missed (pending, R8-1)
   * - R2-3 The noise estimate left out the bias splitter.
     - low
     - The noise bench drives the mirror from the transistor fincat_bias.
     - Noise bench.
     - noise 0.0410 (tt), 0.0371 (slow_hot) % FS rms with the splitter in
     - yes

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R3-1 The offset rows read integer codes, which are 0 on the symmetric schematic with or
       without a working calibration.
     - medium
     - The sweep prints the offsets before rounding from the stored counts, calibrated and
       raw; the goal of R2-2 takes the calibrated one.
     - Sweep rows offset_fine, offset_fine_mismatch, offset_uncal_fine.
     - calibrated 0.0063 % FS at the corners, 0.024 % FS in the samples; raw up to
       0.025 % FS
     - yes
   * - R3-2 d_cosim takes back no step, so a crossing could be stored one half period off.
     - low
     - The sweep prints cosim_rewinds; the tt case was rerun with 0.5 ns breakpoints around
       every crossing and its counts compared.
     - Sweep cosim_rewinds; the rerun in the design notes (schematic, tt).
     - 5 to 20 rewinds a sweep; the rerun stored the same 24 counts and 6 codes
     - yes
   * - R3-3 The controller's clock has ideal edges.
     - medium
     - The clock deck drives the controller through 50 Ohm and an sg13g2_buf_1 from a
       100 ps-edge pulse and compares its stored counts with a copy on the XSPICE clock.
     - Clock deck, row clock_edge, slow_cold.
     - no count moved: both copies stored 4640 (cal 1 A) and 4639 (cal 1 B) at slow_cold
     - yes
   * - R3-4 The review table was not where the specification puts it.
     - low
     - One documentation folder, doc/, with this table.
     - This file.
     - none
     - yes
   * - R3-5 The ramp current is 13 % low at slow_hot, the IB_RAMP sink partly in triode.
     - low
     - Looked at in the crossings; no crossing lowers it further, so the sink was left.
     - make crossings (doc/crossings.md); sweep conversion time.
     - 34.75 nA at ss, 1.08 V, 85 C with either passives; conversion 61.3 us (limit 75)
     - yes, not mended
   * - R3-6 The mirror bench's settling figure needed method=gear.
     - low
     - Settling is judged on the charge over 0.5 us windows, which cancels the ringing of the
       trapezoidal rule.
     - fincat_mirror.toml runs the bench with ngspice's default options.
     - settling 8.65 to 14.6 us at the four corners
     - yes

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R4-1 A planted ramp-current fault can fail no row, since the current cancels in N.
     - medium
     - The model bench prints the ramp current and the comparator's delay with rows of the
       project's own: ramp_current at least 28.5 nA (below it the conversion at x = +0.5
       passes 75 us at slow_hot) and comparator_delay at most 500 ns at 10 mV/us.
     - Model bench at the four corners; fault circuit_ramp of fincat.toml (IB_RAMP leg of
       eight units where five were meant).
     - ramp current 35.1 to 40.6 nA; with the slip 24.4 to 25.4 nA at the four corners,
       caught
     - yes
   * - R4-2 A sign slip in the delta correction is invisible with symmetric paths.
     - medium
     - A logic-bench case with 20 fF more on path A.
     - Logic bench: delta 200 ns, codes at x = -0.5, 0, +0.5 checked exactly; fault
       logic_delta_sign of fincat.toml.
     - with the slip x = 0 reads 16 and +-0.5 read 830 and -798: 4 failures, caught
     - yes
   * - R4-3 A sizing slip in a drawn block's schematic alone reaches only LVS.
     - medium
     - The slip goes into the schematic and the layout script together, rebuilt by the
       fault's build step.
     - Fault circuit_sizing of fincat_comparator.toml: the Miller capacitor drawn 8u x 4u.
     - td_spread 413 ns at slow_hot (limit 400), caught
     - yes

Review of the drawn cells
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R5-4 The sensor switch is weak at the crossing at slow_cold; its margin to moving a
       code was not shown.
     - medium
     - Measured: the old SA (two 0.3 um units) was about 67 kOhm at 0.4 V, and one code moves
       when SA and SB differ by about 10 kOhm. SA is now one 0.9 um NMOS (R5-7).
     - switch_paths bench: R of PA + SA against the pad's voltage, lags at the crossing.
     - PA + SA 50.6 kOhm at 0.4 V and 107 kOhm at 0.45 V (slow_cold, schematic, nominal); SA alone about 9 kOhm
     - yes
   * - R5-6 The main job failed on a fresh clone: make sweep did not build the layout.
     - medium
     - make sweep and make noise depend on the layout as well as the co-simulation libraries.
     - Both README commands in a fresh clone with an empty HOME.
     - dependency added; the fresh-clone run of both commands was not made for this change
     - yes
   * - R5-7 The offset missed 0.1 % FS in mismatch at slow_cold, slow_hot and fast_hot (up to
       0.25 % FS), from what a conversion's path holds and cal 1 does not see.
     - high
     - Every switch open against a ramp has Vr or the same ramp on its far side: the idle
       path rests on Cc held at Vr, both paths ramp together in cal 1, RA and RB keep their
       middle node at Vr; SA, SB single wider NMOS (design notes, fincat_switches).
     - Sweep at the four corners in 10 samples each (offset_mismatch); switch_paths bench,
       row path_residual of fincat_switches.toml.
     - at most 1 code (0.061 % FS) in 40 samples, 0.037 % FS before rounding (0.12 % FS
       uncalibrated); path_residual at most 0.051 % FS (fast_hot)
     - yes

Review of the switch-matrix change
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R7-1 Cal 1 ramps NA, NC and NB together, so it no longer sees a difference between
       the path nodes: 20 fF more on NA leaves 198 ns (0.44 % FS) uncorrected at tt.
     - medium
     - Kept, since it is what makes the leakage of the cal 1 ramps cancel. The drawn cell's
       symmetry is held by two rows of fincat_switches.toml: path_node_match (capacitance of
       X with NA against NB, at most 0.4 fF) and path_charge_match (charge released at the
       A and B release, at most 0.2 fC), each about 5 ns or less.
     - switches bench at the four corners, extracted.
     - 0.0017 fF, 0.0023 fC (extracted)
     - yes
   * - R7-2 The fast_hot residual of the switch matrix (sigma about 11 ns) is over the plan's
       0.02 % FS line for switch mismatch; the gate current of SA and SB is its main term.
     - medium
     - Budgeted as measured and held by the row path_residual (at most 0.1 % FS in every
       sample at every corner); SA's width trades slow_cold R C against fast_hot gate
       current (design notes).
     - switch_paths bench, 10 samples at the four corners, extracted.
     - at most 0.051 % FS at fast_hot (40 samples, extracted); sigma 13 ns at fast_hot (30 samples, schematic)
     - yes, budget line exceeded
   * - R7-3 Documents described the old sequence; the PMOS keeper left its node below 0 V at
       slow_cold.
     - low
     - Datasheet, review rows and comments rewritten; the keeper is an NMOS driven from a
       local inverter.
     - Sweep at slow_cold on the schematic: the four samples that stalled run through.
     - 4 of 4 complete
     - yes
   * - R7-4 switch_paths reads -1.8 to -3.2 ns on a symmetric schematic: conversion A is the
       first ramp after the hold turns on.
     - low
     - Not mended: 0.007 % FS, inside the row's margin, and alike in every sample.
     - switch_paths bench, nominal runs.
     - -1.8 to -3.2 ns
     - yes, not mended


Review of the controller and of the mended switch matrix
--------------------------------------------------------

Figures of this section come from the CI run of commit 67d089a (``.ci/run`` in a clean clone
with an empty HOME under ``env -i``), unless another run is named. R5-2 and R5-5 are taken up
with the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R5-1 The controller's power defeats a microwatt front end: 264 flip-flops at 100 MHz,
       2.74 mW with no data toggling, and the only figure printed was at OpenSTA's default
       activity.
     - high
     - Power from the routed netlist's own gate-level activity (Icarus on typical SDF,
       OpenSTA read_vcd, typical Liberty). Clock gates on every register group, one period
       counter for settle, resets, ramps and divide steps, a divider that shifts its
       remainder, one adder for the calibration sums; small clock buffers and no latency
       balancing. Rows controller_power, controller_annotated, controller_area.
     - Flow bench; logic bench with a check of every stored crossing against CMP; tt sweep
       against the one before the change (same 24 stored counts and 6 codes).
     - 3,005 uW before, 165.3 uW after (18 times less), 100 % of pins annotated; 44,608 um2
       before, 33,034 um2 after against a 12,000 um2 target
     - yes for power; area target missed (pending)
   * - R5-3 CI ran past its 30-minute aim; the clock deck at slow_cold was the long pole.
     - medium
     - The clock deck runs its analog clock only in windows around each ramp start and
       crossing, and switches the buffered copy between clocks where both are low.
     - Clock deck at tt and slow_cold against the old deck; CI in a clean clone.
     - 166 s against 1,296 s of analysis at slow_cold, same stored counts; CI 999 s (commit 6247cbc)
     - yes
   * - R8-1 The offset's statistical figure took the worst of a few samples.
     - medium
     - Goals of \|mean\| + 3 sqrt(sigma^2 + cal_noise^2) at each corner, from rows of the mean
       and sigma of the signed offset before rounding; the worst sample plus three cal_noise
       beside them.
     - Sweep at the four corners, 10 samples each (goals offset_3sigma_CORNER).
     - 0.076 (tt), 0.090 (slow_cold), 0.076 (slow_hot), 0.106 (fast_hot) % FS; worst sample
       plus three cal_noise 0.095 % FS. On the core extracted whole, after three recorded
       attempts, with the noise estimate of 202d6f8 (run of fincat.toml on that commit): 0.080,
       0.104, 0.092, 0.117; worst sample plus three cal_noise 0.125
     - no at slow_cold and fast_hot, and the worst-sample goal (all three pending; design notes
       name the terms to cut)
   * - R8-2 offset_stretch ran at tt alone and was called met.
     - low
     - The locked row runs at every corner; the README and signoff/pending print it as missed.
     - Sweep at the four corners, 10 samples each.
     - 0.061 % FS in 8 of 40 samples against 0.05 (5 of 40 on the extracted core, 8a42f4c)
     - yes, row missed
   * - R8-3 The README's table mixed three runs, and the layout plot showed the old switch
       matrix.
     - low
     - Every figure of the README and the datasheet comes from the CI run named; the layout
       plot was drawn again by tools/plot_layout.py.
     - README, datasheet, doc/layout.png.
     - one run
     - yes
   * - R8-4 The datasheet did not give the loads on VR and on the sensor.
     - medium
     - VR load deck (make vr-load): VR behind 10 kOhm, 100 kOhm and 1 MOhm with 10 pF,
       charge and mean current per conversion, pads' mean-square voltage.
     - make vr-load at tt (schematic cells), build/vr-tt.
     - at most 8.1 fC a conversion (0.15 nA); codes within one code up to 1 MOhm; pads 0.087
       to 0.130 V2
     - yes
   * - R8-5 CI took 2,740 s.
     - medium
     - As R5-3.
     - CI in a clean clone on 8 cores.
     - 999 s (commit 6247cbc); 1,398 s with the core extracted and the sweep at tmax 20 ns (8a42f4c)
     - yes
   * - R8-6 The first code after each calibration depended on VR's source resistance.
     - high
     - RC open in cal 2, so Cc's hold keeps NC at Vr; the logic bench, the model decks and
       the switches bench follow the sequence.
     - VR load deck behind 1 MOhm and 10 pF at tt, before and after, same deck.
     - first code at x = 0: -18 (raw -18) before, 0 (raw 0) after with the R8-6 controller, 1
       (raw 0) with the lean one
     - yes

Review of the core as one macro
-------------------------------

Figures of this section come from the CI run of commit 8a42f4c (``.ci/run`` in a clean clone
with an empty HOME under ``env -i``, 1,398 s on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R5-2 The core's wiring was an estimate: nine capacitors to AVSS, no coupling between
       nets, A and B equal by construction.
     - medium
     - fincat_bias drawn (layout/fincat_bias.tcl); fincat_core drawn by one script that places
       the four blocks and draws the wires (layout/fincat_core.tcl); spice/fincat_core.spice
       without wire loads; fincat_core the one extracted leaf of fincat.toml, the noise and
       model decks reaching X through path A and PADA.
     - signoff/fincat_core.toml (DRC, LVS, bench core.sp, row core_path_match) and
       signoff/fincat_bias.toml (row ib_ramp); every row of fincat.toml on the extracted core.
     - core 75.2 x 103.0 um, 123 devices and 18 ports match, 371.5 fF of wiring (104 fF
       more than the blocks alone), 1.82 fF on each pad;
       core_path_match 0.4 ns at most (8 ns); X one Metal3 run of about 34 um, 0.074 fF to the
       mirror's EN_A strip it crosses; every row of fincat.toml met
     - yes; the offset goals stay pending (R8-1)
   * - R5-5 One fault was caught by 13 ns: circuit_sizing read 413 ns against td_spread's 400.
     - low
     - The review table prints each fault's margin. circuit_sizing became the Miller capacitor
       at 8u x 8u (four times the area) where 4u x 4u was meant; circuit_ramp, which the drawn
       bias would have hidden as a schematic-only slip, became the diode units 0.3 um wide where
       0.15 um was meant, in schematic and layout alike.
     - The faults checks of fincat.toml and fincat_comparator.toml.
     - logic_delta_sign: 5 failures against 0; circuit_ramp: 18.7 nA (slow_cold) against at
       least 28.5, all four corners outside (at most 26.8 nA, 6 % under); circuit_sizing:
       596 ns (slow_hot) against 400, all four corners outside (at least 525 ns, 31 % over);
       layout_contact: LVS, 14 nets against 13 (no margin, a net split)
     - yes

Review of the noise estimate
----------------------------

Figures of this section come from ``signoff run signoff/fincat.toml`` on commit 202d6f8 in a
clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - N-1 Each crossing's spectrum was cut below 1/(2 (t1 + t2)), dropping half the ramp
       current's noise.
     - medium
     - Spectra weighted by the transfer function of t1 - t2 and delta.
     - Noise bench and its tests.
     - noise 0.0410 % FS rms
     - yes

Review of the second-stage plan: the vernier mode
--------------------------------------------------

Figures of this section come from the CI run of commit 791a970 (``.ci/run`` in a clean
clone with an empty HOME under ``env -i``): the logic bench's vernier cases around the model of
the core and the ring, and the vernier's block bench on its schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 22 14 8

   * - Failing case
     - Severity
     - Fix
     - Shown by
     - Figure
     - Holds
   * - R6-1 The coarse count was taken from the wrong edge: crossings 5 ns apart read 15 ns
       apart.
     - high
     - The crossing is stored as K (periods + c) - j, c = 1 for a crossing in the clock's high
       half or for a residue that wrapped past d0 (j > K/2 with h = 0): K m - j, plus K where
       it wrapped, and one period more in every crossing, which cancels like the
       synchronisers' latency.
     - Logic bench: the A crossing swept over one clock period in 0.1 ns steps (101
       conversions); residues near 0, T/2, d0 and T; each stored crossing against CMP's edge.
     - count rises by 9 over the period for K 8.64, never falls, at most one count a step,
       0.81 steps from the line; stored crossings within 2 steps of CMP's edge in every case
     - yes
   * - R6-2 Stopping at the first high sample gives j = 0 for half the residues.
     - high
     - The residue counter skips the first CLK_S edge (it sees the detector's sample of the
       edge before), arms on a low sample and stops at the first low-to-high step; a K count
       restarts there and stops at the next step.
     - Logic bench, the same sweep; the detector stuck low and stuck high.
     - the sweep as above; stuck low and stuck high: no code, ERR, then a new calibration
     - yes
   * - R6-3 The trim search can't tell T_S > T from T_S < T.
     - high
     - Cal 0 searches from TRIM = 0, the slowest, and takes the first K in 8..64 only after a K
       below 8 at the trim before; the block's slowest trim reads K below 8 at every corner
       and sample, and its steps are under 0.7 ns, so the window can't be jumped.
     - Logic bench: a ring faster than the clock at TRIM = 0; block bench: T_S at TRIM 0 and
       15 and the largest step at every corner, 10 samples each.
     - refused: ERR, no code, repeated calibrations, then a good one once the ring is
       restored; TRIM 0 at least 11.9 ns, TRIM 15 at most 9.9 ns, steps at most 0.61 ns
     - yes
   * - R6-4 K measured once drifts out of its count.
     - medium
     - K is counted again in the reset before each conversion; a change of more than one count
       restarts calibration with CAL_DONE low. The K of cal 0 stays the unit of every stored
       count.
     - Logic bench: the ring's period moved by 0.5 % at K near 50 and by 0.2 % at K near 16.
     - K 50: calibration restarted, ERR, then K 40 and good codes; K 16: held, codes within
       tolerance
     - yes
   * - R6-5 A vernier sweep would not fit in CI.
     - medium
     - CLKV is gated on from CMP or KSTART until the residue counter is done; the vernier
       sweep runs at tt and slow_cold in CI, the other corners and samples in
       ``make sweep-vernier-corners``.
     - Logic bench: CLKV edges more than two periods after the ring stopped; block bench: the
       ring's on-time per conversion.
     - 0 late CLKV edges; on-time (4K + 6) T_S. The vernier sweep itself stops with
       'timestep too small' at a ring start at both corners, so its rows are not measured
       (signoff/pending)
     - no
