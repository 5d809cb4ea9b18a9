FINCAT sweep: abort, enable, calibration, six conversions, whole circuit on transistors
* An enable that is dropped 5 us into the first conversion's A ramp (DR-2), enable again,
* calibration, then conversions at x = +0.5, +0.5, -0.5, -0.25, 0, +0.25, the sensor stepped
* at each VALID while both paths are held in reset (DR-3, DR-7). The bench logic prints one
* 'fincat_bench:' line for each event; tools/sweep_figures.py turns them into the figures.
* Needs build/cosim/fincat_cosim.so (make cosim).
.include fincat_top.spice

.control
set num_threads=1
save v(en) i(vavdd) i(vdvdd)
* tmax 50 ns: the ramps are linear; the comparator's edges set their own steps. uic: the
* circuit starts from 0 V everywhere; the logic resets every node in the first clock edges
* (an operating point with every switch open leaves the switch matrix's nodes floating).
tran 10n 900u 0 50n uic
* mean AVDD current from the second enable to the last code (the bench drops EN there)
meas tran t_en2 when v(en)=0.6 rise=2
meas tran t_last when v(en)=0.6 fall=2
meas tran iavdd_avg avg i(vavdd) from=$&t_en2 to=$&t_last
meas tran idvdd_avg avg i(vdvdd) from=$&t_en2 to=$&t_last
let iavdd_ua = -iavdd_avg*1e6
let idvdd_ua = -idvdd_avg*1e6
print iavdd_ua idvdd_ua
rusage time
.endc
.end
