# Corner crossings

The locked corners pair slow devices with the low supply and fast devices with the high
one, and the passives go with the devices. The crossings that the operating range also
allows were run once, outside CI, with `make crossings`: each block bench and the sweep at
five more corners of crossings/fincat_crossings.toml. The mirror, the switch matrix and the
comparator were extracted from the one layout script of that time (layout/fincat_cells.tcl,
since split into one script a cell), fincat_bias was the schematic, and
the controller was rtl/fincat_ctrl.sv with its half-period timer.

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| x_ff_hot_low | ff | 1.08 V | 85 C | bcs |
| x_ff_hot_low_wcs | ff | 1.08 V | 85 C | wcs |
| x_ff_hot_wcs | ff | 1.32 V | 85 C | wcs |
| x_ss_cold_bcs | ss | 1.08 V | -20 C | bcs |
| x_ss_hot_bcs | ss | 1.08 V | 85 C | bcs |

Nothing failed, and no block missed its budget, so no block was changed and no row was
added for a crossing.

## Results

| figure | budget or limit | x_ff_hot_low | x_ff_hot_low_wcs | x_ff_hot_wcs | x_ss_cold_bcs | x_ss_hot_bcs |
|---|---|---|---|---|---|---|
| ramp current (nA, mirror bench) | | 38.70 | 38.70 | 39.73 | 39.22 | 34.75 |
| ramp current settling to 0.01 % (us) | 30 | 12.98 | 12.98 | 14.64 | 8.97 | 8.64 |
| comparator delay at 10 mV/us (ns) | 500 | 398 | 433 | 467 | 368 | 424 |
| delay spread, 10 against 130 mV/us (ns) | 400 | 253 | 278 | 303 | 232 | 268 |
| comparator current (uA) | 3 | 2.76 | 2.76 | 2.79 | 2.70 | 2.74 |
| sensor reset residue after 1 us (uV) | 10 | 0.36 | 0.36 | 1.00 | 0.013 | 0.055 |
| pad-side capacitance (fF) | 5 | 1.69 | 1.69 | 1.69 | 1.59 | 1.60 |
| enable to first code (us) | 300 | 175.3 | 192.3 | 188.7 | 170.1 | 188.2 |
| conversion at x = +0.5 (us) | 75 | 55.9 | 55.9 | 54.6 | 54.0 | 61.2 |
| INL (% FS) | 0.15 | 0 | 0 | 0 | 0.031 | 0 |
| code error (% FS) | 1 | 0.317 | 0.317 | 0.317 | 0.256 | 0.317 |
| offset before rounding (% FS) | 0.1 | 0 | 0 | 0 | 0 | 0 |
| analog supply current (uA) | 8 at tt | 3.54 | 3.54 | 3.68 | 3.40 | 3.41 |

The ramp current at ss, 1.08 V and 85 C is 34.75 nA whatever the passives, the same as at the
locked slow_hot corner: the IB_RAMP sink is partly in triode there, and no crossing lowers
it further. Fast devices at the low supply give 38.7 nA. The conversion time keeps its
smallest margin at slow_hot (61.3 us of 75 in the sign-off run), so the sink was left as it
is.

Fast and hot with wcs passives is the comparator's slowest case (467 ns at 10 mV/us against
461 ns at slow_hot), because the Miller capacitor is at its largest there. The switch
matrix's off-leakage is largest at fast and hot (0.61 nA a path) and is alike on both paths.
