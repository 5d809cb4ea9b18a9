.include fincat_board.spice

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

* ---- the logic ----
* the including deck gives the d_cosim model of fincat_logic
Actrl [clk_d rst_d en_d cmp_d]
+ [sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d encmd_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d valid_d]
+ fincat_logic

* ---- the board ----
Xboard avdd dvdd sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d cmp_d fincat_board

* Bench-side signals: the enable command and VALID for measures
Abench [encmd_d valid_d] [en_drv valid] dac_top
.model dac_top dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rvalid valid 0 1meg
