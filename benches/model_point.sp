FINCAT model point: enable, calibration and one conversion at x = +0.25, whole circuit on transistors
.include fincat_top.spice
* benches/model.py names the library: build/cosim-point/fincat_point.so
.model fincat_logic d_cosim simulation="COSIM_LIBRARY"

* 1 POhm from every node to ground, 0.4 fA at Vr: at slow_cold a reset that moves every switch
* line at once stalled ngspice (timestep too small) on a node left with no DC path.
.option rshunt=1e15

.control
set num_threads=1
* benches/model.py ends the run 10 us after the model's first code
tran 10n TSTOP 0 50n uic
rusage time
.endc
.end
