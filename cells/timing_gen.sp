* Timing generator: precharge, wordline enable, write enable and sense enable from the register clock
.subckt timing_gen clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd vss

* clocks
xclock_local ck clk vdd vss sg13g2_buf_2
xclock_delay1 ck_d1 ck vdd vss sg13g2_dlygate4sd3_1
xclock_delay2 ckd ck_d1 vdd vss sg13g2_dlygate4sd3_1

* replica register
* The replica captures a constant 1 on every rising edge and is cleared by a
* short reset pulse just after the falling edge, so its Q rises once a cycle
* with the same clock-to-output as the input registers. rst_n clears it too,
* so the first edge after reset is a full cycle.
xreplica rep_q rep_qn clk_reg vdd rep_reset_n vdd vss sg13g2_dfrbp_1
xreplica_pulse rep_pulse_n ck ckd vdd vss sg13g2_nand2b_1
xreplica_reset rep_reset_n rep_pulse_n rst_n vdd vss sg13g2_and2_1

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
* Two small inverters keep wl_en and wr_en at least 100 ps behind the address
* at the predecoders at ff, and keep the enable gates off the replica line.
xp_margin1 rep_m rep_t vdd vdd sg13_lv_pmos w=1u l=0.13u $ light load on the replica
xn_margin1 rep_m rep_t vss vss sg13_lv_nmos w=0.5u l=0.13u
xp_margin2 rep_go rep_m vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the enable gates and the sae chain
xn_margin2 rep_go rep_m vss vss sg13_lv_nmos w=1u l=0.13u

* access enables, settled one gate after the registers and before rep_go
xcal_inv cal_n cal vdd vss sg13g2_inv_1
xwl_allow wl_allow ck ce_q cal_n vdd vss sg13g2_and3_1
xwr_allow wr_allow ck ce_q we_q vdd vss sg13g2_and3_1

* wordline enable
* rep_go arrives last and drives the device next to the output.
xp_wl_t wl_en_n rep_go vdd vdd sg13_lv_pmos w=1u l=0.13u $ falling edge only ends the access
xp_wl_a wl_en_n wl_allow vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_wl_t wl_en_n rep_go wl_s vss sg13_lv_nmos w=2u l=0.13u $ two in series toward the rising wl_en
xn_wl_a wl_s wl_allow vss vss sg13_lv_nmos w=2u l=0.13u
xp_wl_d wl_en wl_en_n vdd vdd sg13_lv_pmos w=4u l=0.13u $ four low predecoder inputs, 14 um of gate, and 6 fF of wire
xn_wl_d wl_en wl_en_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* write enable, as wl_en
xp_wr_t wr_en_n rep_go vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_wr_a wr_en_n wr_allow vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_wr_t wr_en_n rep_go wr_s vss sg13_lv_nmos w=2u l=0.13u
xn_wr_a wr_s wr_allow vss vss sg13_lv_nmos w=2u l=0.13u
xp_wr_d wr_en wr_en_n vdd vdd sg13_lv_pmos w=5u l=0.13u $ 16 write devices of 2 um and 16 fF of wire
xn_wr_d wr_en wr_en_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* sense enable
* The chain starts from rep_go, not from wl_en, because calibration fires sae
* with every wordline off. sae_go copies the wordline enable gate's delay.
xwe_inv we_n we_q vdd vss sg13g2_inv_1
xsense_cycle sense ce_q we_n cal vdd vss sg13g2_a21o_1
xp_sae_gt sae_go_n rep_go vdd vdd sg13_lv_pmos w=1u l=0.13u $ copy of the wordline enable gate
xp_sae_ga sae_go_n sense vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_sae_gt sae_go_n rep_go sae_gs vss sg13_lv_nmos w=2u l=0.13u
xn_sae_ga sae_gs sense vss vss sg13_lv_nmos w=2u l=0.13u
xp_sae_gd sae_go sae_go_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, only drives the delay cell
xn_sae_gd sae_go sae_go_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xsae_delay1 sae_d0 sae_go vdd vss sg13g2_dlygate4sd3_1
xp_sae_t1 sae_t sae_d0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ with the next stage, the decoder's delay and about 90 ps more at ss
xn_sae_t1 sae_t sae_d0 vss vss sg13_lv_nmos w=0.42u l=0.13u
xp_sae_t2 sae_u sae_t vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xn_sae_t2 sae_u sae_t vss vss sg13_lv_nmos w=0.42u l=0.13u
xp_sae_t3 sae_v sae_u vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xn_sae_t3 sae_v sae_u vss vss sg13_lv_nmos w=0.42u l=0.13u
xp_sae_t4 sae_d1 sae_v vdd vdd sg13_lv_pmos w=0.84u l=0.13u
xn_sae_t4 sae_d1 sae_v vss vss sg13_lv_nmos w=0.42u l=0.13u
xp_sae_s sae_n sae_d1 vdd vdd sg13_lv_pmos w=1u l=0.13u $ falling edge only ends the read
xp_sae_c sae_n ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_sae_s sae_n sae_d1 sae_s1 vss sg13_lv_nmos w=3u l=0.13u $ two in series toward the rising sae
xn_sae_c sae_s1 ck vss vss sg13_lv_nmos w=3u l=0.13u
xp_sae_d sae sae_n vdd vdd sg13_lv_pmos w=10u l=0.13u $ eight amplifiers, 112 um of tail, precharge and equalize gates
xn_sae_d sae sae_n vss vss sg13_lv_nmos w=3u l=0.13u

* precharge
* pre_n rises with the replica address, after ce_q and cal have settled, so an
* idle cycle never releases the bitlines. It falls only with the delayed
* clock, after the wordline is low.
xn_pre_t pre_on rep_t pre_s vss sg13_lv_nmos w=2u l=0.13u $ rep_t arrives last, next to the output
xn_pre_d pre_on ckd pre_s vss sg13_lv_nmos w=2u l=0.13u
xn_pre_c pre_s ce_q vss vss sg13_lv_nmos w=2u l=0.13u
xn_pre_l pre_s cal vss vss sg13_lv_nmos w=2u l=0.13u
xp_pre_c pre_on ce_q pre_p1 vdd sg13_lv_pmos w=2u l=0.13u $ two in series, only the closing edge
xp_pre_l pre_p1 cal vdd vdd sg13_lv_pmos w=2u l=0.13u
xp_pre_t pre_on rep_t pre_p2 vdd sg13_lv_pmos w=2u l=0.13u
xp_pre_d pre_p2 ckd vdd vdd sg13_lv_pmos w=2u l=0.13u
xp_pre_dr pre_n pre_on vdd vdd sg13_lv_pmos w=5u l=0.13u $ 24 precharge gates, 20 um in all, and 16 fF of wire, released before wr_en
xn_pre_dr pre_n pre_on vss vss sg13_lv_nmos w=1.5u l=0.13u $ the closing edge is not timing critical

* wire load
* replica register to its address buffer as in the core, then the address line
cwire_rep_q rep_q vss 6f
cwire_rep_t rep_t vss 4f
.ends timing_gen
