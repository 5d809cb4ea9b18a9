FINCAT sweep: abort, enable, calibration, six conversions, whole circuit on transistors
.include fincat_top.spice
.model fincat_logic d_cosim simulation="$ROOT/build/cosim/fincat_cosim.so"

.control
set num_threads=1
save v(en) i(vavdd) i(vdvdd)
* tmax 20 ns: the logic can't step back, so where ngspice rejects a step after the logic has
* run ahead to its end, the switch edges of that step land late (a 'rewind'). At 50 ns one
* such step put the sensor switches' opening after a cal 1 ramp's start, 35 ns off its count.
* uic: the circuit starts from 0 V everywhere; the logic resets every node in the first clock
* edges (an operating point with every switch open leaves the switch matrix's nodes floating).
tran 10n 900u 0 20n uic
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
