* ---- supplies: AVDD is the analog supply whose current is a figure; DVDD feeds the buffers ----
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* ---- clock, reset, enable ----
* CLK: {fclk} from an XSPICE oscillator straight into the controller. An analog clock edge
* forces about 28 analog time points a period, and the analog core has no clock input; the
* clock deck (benches/clock.sp) shows that a real clock edge moves no stored count.
Vclkctl clkctl 0 0
Rclkctl clkctl 0 1k
Aclk clkctl clk_d dclock
.model dclock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
* RST_N: released at 200 ns, through 1 kOhm with 100 ps edges
Vrst rst_src 0 pwl(0 0 200n 0 200.1n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
* EN: the bench sequencer's command through a 100 ps edge and 1 kOhm
Ren en_drv en 1k
Cen en 0 20f
Ain [rst_n en] [rst_d en_d] adc_top
.model adc_top adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
