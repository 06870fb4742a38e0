* Timing generator: register clock, precharge, wordline enable, write enable, sense enable
.subckt timing_gen clk ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd vss

* clocks
xclock_reg clk_reg clk vdd vss sg13g2_buf_4
xclock_local ck clk vdd vss sg13g2_buf_2
xclock_delay1 ck_d1 ck vdd vss sg13g2_dlygate4sd3_1
xclock_delay2 ck_d2 ck_d1 vdd vss sg13g2_dlygate4sd3_1
xclock_delay3 ckd ck_d2 vdd vss sg13g2_dlygate4sd3_1

* replica register
* The replica captures a constant 1 on every rising edge and is cleared by a
* short reset pulse just after the falling edge, so its Q rises once a cycle
* with the same clock-to-output as the input registers.
xreplica rep_q rep_qn clk_reg vdd rep_reset_n vdd vss sg13g2_dfrbp_1
xreplica_reset rep_reset_n ck ckd vdd vss sg13g2_nand2b_1

* replica address buffer, devices and loads as in the row decoder
xp_rep_b rep_b rep_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ copy of the decoder's first true-side inverter
xn_rep_b rep_b rep_q vss vss sg13_lv_nmos w=0.75u l=0.13u
xp_rep_t rep_t rep_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ copy of the true-address driver
xn_rep_t rep_t rep_b vss vss sg13_lv_nmos w=2u l=0.13u
xp_rep_n rep_n rep_q vdd vdd sg13_lv_pmos w=2u l=0.13u $ complement inverter, loads rep_q as in the decoder
xn_rep_n rep_n rep_q vss vss sg13_lv_nmos w=1u l=0.13u
xp_load1 vdd rep_t vdd vdd sg13_lv_pmos w=1u l=0.13u $ gate load of two predecoder NAND3 inputs
xn_load1 vss rep_t vss vss sg13_lv_nmos w=2.5u l=0.13u
xp_load2 vdd rep_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_load2 vss rep_t vss vss sg13_lv_nmos w=2.5u l=0.13u

* address margin
* At least 100 ps between the address settling at the predecoders and wl_en,
* so a back-to-back access never pulses the previous row.
xmargin rep_go rep_t vdd vss sg13g2_dlygate4sd1_1

* wordline and write enable
* wr_en has its own gate so that it leads the wordline by the decoder delay
* and the bitline is already low when the row opens.
xcal_inv cal_n cal vdd vss sg13g2_inv_1
xwl_gate wl_en_n rep_go ck ce_q cal_n vdd vss sg13g2_nand4_1
xwl_drive wl_en wl_en_n vdd vss sg13g2_inv_4
xwr_gate wr_en_n rep_go ck ce_q we_q vdd vss sg13g2_nand4_1
xwr_drive wr_en wr_en_n vdd vss sg13g2_inv_4

* sense enable
* sae comes 0.37 to 0.67 ns after the wordline, and the split needs at most
* 0.09 ns to reach 50 mV. In this kit fs has the fast NMOS, so the split
* builds slowest at ss and sf, not at fs.
xwe_inv we_n we_q vdd vss sg13g2_inv_1
xsense_cycle sense ce_q we_n cal vdd vss sg13g2_a21o_1
xsae_delay1 sae_d1 rep_go vdd vss sg13g2_dlygate4sd3_1
xsae_delay2 sae_d2 sae_d1 vdd vss sg13g2_dlygate4sd1_1
xsae_gate sae_n sae_d2 ck sense vdd vss sg13g2_nand3_1
xsae_drive sae sae_n vdd vss sg13g2_inv_4

* precharge
* pre_n rises with the replica address, after ce_q and cal have settled, so an
* idle cycle never releases the bitlines. It falls only with the delayed
* clock, after the wordline is low.
xhold hold rep_t ckd vdd vss sg13g2_or2_1
xpre_gate pre_on ce_q cal hold vdd vss sg13g2_o21ai_1
xpre_drive pre_n pre_on vdd vss sg13g2_inv_4

* wire load
* replica register to its address buffer as in the core, then the address line
cwire_rep_q rep_q vss 6f
cwire_rep_t rep_t vss 4f
.ends timing_gen
