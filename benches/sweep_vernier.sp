FINCAT vernier sweep: abort, enable, cal 0, calibration, six conversions in vernier mode, whole circuit on transistors
.include fincat_top_vernier.spice
.model fincat_logic d_cosim simulation="$ROOT/build/cosim-ver/fincat_ver.so"

.control
set num_threads=1
save v(en) i(vavdd) i(vdvdd)
* tmax 20 ns and uic as in the sweep; the ring's edges set the step while it runs.
tran 10n 900u 0 20n uic
meas tran t_en2 when v(en)=0.6 rise=2
meas tran t_last when v(en)=0.6 fall=2
meas tran iavdd_avg avg i(vavdd) from=$&t_en2 to=$&t_last
let iavdd_ua = -iavdd_avg*1e6
print iavdd_ua
rusage time
.endc
.end
