.include fincat_board.spice
.include ../spice/fincat_vernier.spice

.include fincat_sources.spice

* ---- the logic ----
* the including deck gives the d_cosim model of fincat_logic
Actrl [clk_d rst_d en_d cmp_d clks_d ph_d]
+ [sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d encmd_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d valid_d veren_d stop_d kstart_d
+ trim3_d trim2_d trim1_d trim0_d clkv_d]
+ fincat_logic

* ---- the board ----
Xboard avdd dvdd sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d cmp_d cmp_buf fincat_board

* ---- the vernier beside the core, on AVDD ----
* Its inputs come from the controller through 100 ps edges; CMP is the core's output after
* the kit buffer that the controller's synchronisers see, so both start on the same edge.
* Every input but CLKV starts 500 ps after the clock's edge, CLKV 20 ps after it (it must
* keep the clock's phase): ramps starting on the very edge where the switch lines' bridges
* break stopped the analog step at ring starts (timestep too small).
Adveren veren_d veren_q dbuf_slow
Adstop stop_d stop_q dbuf_slow
Adkstart kstart_d kstart_q dbuf_slow
Adtrim3 trim3_d trim3_q dbuf_slow
Adtrim2 trim2_d trim2_q dbuf_slow
Adtrim1 trim1_d trim1_q dbuf_slow
Adtrim0 trim0_d trim0_q dbuf_slow
Adclkv clkv_d clkv_q dbuf_ver
.model dbuf_slow d_buffer rise_delay=500e-12 fall_delay=500e-12
.model dbuf_ver d_buffer rise_delay=20e-12 fall_delay=20e-12
Aver [veren_q stop_q kstart_q trim3_q trim2_q trim1_q trim0_q clkv_q]
+ [ver_en stop kstart trim3 trim2 trim1 trim0 clkv] dac_top
Xver avdd 0 ver_en cmp_buf kstart stop trim3 trim2 trim1 trim0 clkv clk_s ph fincat_vernier
Aring [clk_s ph] [clks_d ph_d] adc_top

* Bench-side signals: the enable command and VALID for measures
Abench [encmd_d valid_d] [en_drv valid] dac_top
.model dac_top dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rvalid valid 0 1meg
