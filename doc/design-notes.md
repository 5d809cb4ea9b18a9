# FINCAT design notes

Each design failure met so far, with its cause and its fix. Figures come from the schematic
(`signoff sim` at the corner named, or the run named); nothing here is extracted yet.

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
core has no clock input: the clock reaches only the controller. Fix: the clock comes from an
XSPICE oscillator at the corner's fclk straight into the logic (3,107 time points in the same
test). The edges that enter the analog core (the switch controls, EN_A) and the comparator's
output still pass through the kit's buffer cells as transistors. The architecture's analog
clock is a planned bench feature that is not built; doc/datasheet.md says so.

**The average supply current missed its end time.** `meas ... when v(valid)=0.6 rise=6`
found no sixth VALID pulse (10 ns pulses through a bridge with 50 ns steps). Fix: the bench
drops EN after the last code, and the window ends at EN's second fall.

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

**Ramp-current noise over its budget.** White part 11.7 ns at tt and 12.1 ns at fast_hot
over a 38 us ramp (budget 11 ns). Cause: the kit's PMOS thermal noise is about 1.4 times the
usual strong-inversion value at the same gm/I; the two mirror devices give about 2/3 of it.
A fifth series unit gives 10.5 ns but takes the IB_RAMP sink into triode at 1.08 V. Kept at
four units; the product row (noise of N) is met with margin in the noise bench.

**Ramp current 13 % low at slow_hot (34.75 nA).** At 1.08 V, 85 C the IB_RAMP leg's drain
(IIN) sits at 0.21 V and the leg is partly in triode. It lengthens the conversions at that
corner (the currents cancel in the ratio).

**`.noise` stopped with 'Too many iterations'.** The input source had no AC value. Fix: `ac 1`.
