FINCAT clock: a real clock edge against the XSPICE clock, enable through the first cal 1 pair
.include fincat_board.spice

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vdd}

* CLOCKS
* The XSPICE oscillator clocks one copy directly; its 100 ps-edge copy through 50 Ohm and the
* buffer clocks the other, so the two clocks differ by the bridge's and the buffer's delay.
* The bench logic gates the bridge's input, and the ungated clock passes an equal 1 ps buffer.
Vclkctl clkctl 0 0
Rclkctl clkctl 0 1k
Aclk clkctl clk_osc_d dclock
.model dclock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
Aclkxs clk_osc_d clk_xs_d clk_equal
.model clk_equal d_buffer rise_delay=1e-12 fall_delay=1e-12
Aclkgate [clk_osc_d clk_gate_d] clk_dac_d clk_gate
.model clk_gate d_and rise_delay=1e-12 fall_delay=1e-12
Aclkout [clk_dac_d] [clk_src] dac_clock
.model dac_clock dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rclk clk_src clk_pin 50
Xbclk clk_buf clk_pin dvdd 0 sg13g2_buf_1
Aclkan [clk_buf] [clk_buf_d] adc_clock

* ANALOG CLOCK WINDOW
* The bench logic runs the analog clock while X is within 50 mV of Vr, about 3 us before each
* crossing at 40 nA.
Axwin [xboard.xcore.x] [x_high_d] adc_window
.model adc_window adc_bridge in_low={vr-0.05} in_high={vr-0.05} rise_delay=1e-12 fall_delay=1e-12

* RESET AND ENABLE
* through 1 kOhm with 100 ps edges
* Both are released a quarter period away from the clock edges: the two clocks are a buffer
* delay apart, and an input that changes between them starts the copies a cycle apart.
Vrst rst_src 0 pwl(0 0 202.5n 0 202.6n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 20f
Ven en_src 0 pwl(0 0 1.0025u 0 1.0026u {vdd})
Ren en_src en 1k
Cen en 0 20f
* the bench logic prints both copies' rising-edge counts about 100 ns before the end
Vstop stop_src 0 pwl(0 0 55.9025u 0 55.9026u {vdd})
Ain [rst_n en stop_src] [rst_d en_d stop_d] adc_clock
.model adc_clock adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* LOGIC
Actrl [clk_buf_d clk_xs_d rst_d en_d cmp_d x_high_d stop_d]
+ [an9 an8 an7 an6 an5 an4 an3 an2 an1 an0 ena_an na2_d na1_d na0_d nb2_d nb1_d nb0_d clk_gate_d]
+ fincat_pair
.model fincat_pair d_cosim simulation="$ROOT/build/cosim-clock/fincat_clock.so"

* BOARD
Xboard avdd dvdd an9 an8 an7 an6 an5 an4 an3 an2 an1 an0 ena_an
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d cmp_d cmp_buf fincat_board

.control
set num_threads=1
save v(clk_buf)
* Enable at 1 us and 4 us of settle; the warm-up ramp crosses first, and cal 1 A, the first
* stored crossing, at 49 us (tt) and 54 us (slow_cold), so the run ends 2 us after it at
* slow_cold.
tran 10n 56u 0 50n uic
rusage time totalcputime tranpoints
.endc
.end
