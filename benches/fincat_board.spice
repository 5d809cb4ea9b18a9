.include ../spice/fincat_core.spice

.subckt fincat_board avdd dvdd
+ sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d
+ na2_d na1_d na0_d nb2_d nb1_d nb0_d cmp_d cmp_buf

* ---- bench references ----
* 1 uA from AVDD into IREF, 100 MOhm beside it (the reference counts in the AVDD current),
* 1 pF of pin and source capacitance
Iref avdd iref {iref}
Rref avdd iref 100meg
Cref iref 0 1p
* Vr through 10 kOhm with 10 pF at the pin
Vvr vr_src 0 {vr}
Rvr vr_src vr 10k
Cvr vr 0 10p

* ---- the bench sensor, each side: pin, 0.5 pF pad, 1 kOhm, Ca or Cb to ground ----
* Ca, Cb = 2 pF (1 +- x) = 1 pF + 0.5 pF n, with n = 4x + 2 (Ca) or 2 - 4x (Cb) in 0..4 from
* the bench sequencer (3 bits, 0/1 V): binary-weighted capacitors behind ideal bench switches.
* n changes only while the pads are held at 0 V in reset, so no charge moves.
Cpada pada 0 0.5p
Rsa pada sena 1k
Ca0 sena 0 1p
Sa1 sena sa1 na0 0 sens_sw
Ca1 sa1 0 0.5p
Sa2 sena sa2 na1 0 sens_sw
Ca2 sa2 0 1p
Sa3 sena sa3 na2 0 sens_sw
Ca3 sa3 0 2p
Cpadb padb 0 0.5p
Rsb padb senb 1k
Cb0 senb 0 1p
Sb1 senb sb1 nb0 0 sens_sw
Cb1 sb1 0 0.5p
Sb2 senb sb2 nb1 0 sens_sw
Cb2 sb2 0 1p
Sb3 senb sb3 nb2 0 sens_sw
Cb3 sb3 0 2p
.model sens_sw sw vt=0.5 vh=0 ron=1 roff=1e13
Asens [na2_d na1_d na0_d nb2_d nb1_d nb0_d] [na2 na1 na0 nb2 nb1 nb0] dac_unit
.model dac_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* ---- the core ----
Xcore avdd 0 iref vr pada padb rx ra rb rc pa pb sa sb ca cb en_a cmp fincat_core

* ---- digital boundary ----
* CMP through an sg13g2_buf_1 into the controller
Xbcmp cmp_buf cmp dvdd 0 sg13g2_buf_1
Acmp [cmp_buf] [cmp_d] adc_half
.model adc_half adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
* Controller outputs: each through a 100 ps edge into an sg13g2_buf_2, which drives the core
Adac [sw9_d sw8_d sw7_d sw6_d sw5_d sw4_d sw3_d sw2_d sw1_d sw0_d ena_d]
+ [sw9_a sw8_a sw7_a sw6_a sw5_a sw4_a sw3_a sw2_a sw1_a sw0_a ena_a] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
Xbrx rx sw9_a dvdd 0 sg13g2_buf_2
Xbra ra sw8_a dvdd 0 sg13g2_buf_2
Xbrb rb sw7_a dvdd 0 sg13g2_buf_2
Xbrc rc sw6_a dvdd 0 sg13g2_buf_2
Xbpa pa sw5_a dvdd 0 sg13g2_buf_2
Xbpb pb sw4_a dvdd 0 sg13g2_buf_2
Xbsa sa sw3_a dvdd 0 sg13g2_buf_2
Xbsb sb sw2_a dvdd 0 sg13g2_buf_2
Xbca ca sw1_a dvdd 0 sg13g2_buf_2
Xbcb cb sw0_a dvdd 0 sg13g2_buf_2
Xben en_a ena_a dvdd 0 sg13g2_buf_2
.ends fincat_board
