.include fincat_board.spice

.include fincat_sources.spice

* ---- the logic ----
* the including deck gives the d_cosim model of fincat_logic
Actrl [clk_d rst_d en_d cmp_d]
+ [sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d encmd_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d valid_d]
+ fincat_logic

* ---- the board ----
Xboard avdd dvdd sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d cmp_d cmp_buf fincat_board

* Bench-side signals: the enable command and VALID for measures
Abench [encmd_d valid_d] [en_drv valid] dac_top
.model dac_top dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Rvalid valid 0 1meg
