* Timing generator with registers, decoder, drivers and column loads: edges and back-to-back rows
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/warh12t.sp
.include ../../cells/precharge_write.sp
.include ../../cells/sense_amp.sp
.include ../../cells/trim_array.sp
.include ../../cells/row_decoder.sp
.include ../../cells/wl_driver.sp
.include ../../cells/timing_gen.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock and stimulus through kit buffers
* Rising edges every 10 ns from 5 ns. The cycles are: idle, write word 3
* with 1, write word 2 with 0, read word 3, idle, calibration, idle.
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4
vrst_n rst_n_source 0 pwl(0 0 1n 0 1.05n {vdd})
vce ce_source 0 pwl(0 0 12n 0 12.05n {vdd} 42n {vdd} 42.05n 0)
vwe we_source 0 pwl(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0)
vcal cal_source 0 pwl(0 0 55.2n 0 55.25n {vdd} 65.2n {vdd} 65.25n 0)
vaddr0 addr0_source 0 pwl(0 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0 32.05n {vdd} 42n {vdd} 42.05n 0)
vaddr1 addr1_source 0 pwl(0 0 12n 0 12.05n {vdd} 42n {vdd} 42.05n 0)
vaddr2 addr2_source 0 0
vaddr3 addr3_source 0 0
vdin din_source 0 pwl(0 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0 32.05n {vdd})
xrst_n_buffer rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xce_buffer ce ce_source vdd_bench 0 sg13g2_buf_1
xwe_buffer we we_source vdd_bench 0 sg13g2_buf_1
xaddr0_buffer addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xaddr1_buffer addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xaddr2_buffer addr2 addr2_source vdd_bench 0 sg13g2_buf_1
xaddr3_buffer addr3 addr3_source vdd_bench 0 sg13g2_buf_1
xdin_buffer din din_source vdd_bench 0 sg13g2_buf_1
* cal comes from a flip-flop of the controller, so it changes after the edge
xcal_buffer cal cal_source vdd_bench 0 sg13g2_buf_1

* input registers and the data clock gate, as in the core
xdin_enable din_enable ce vdd we vdd 0 sg13g2_and3_1
xdin_gate din_clk clk din_enable vdd 0 sg13g2_lgcp_1
xreg_ce ce_q ce_qn clk_reg ce rst_n vdd 0 sg13g2_dfrbp_1
xreg_we we_q we_qn clk_reg we rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr0 a_q0 a_qn0 clk_reg addr0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk_reg addr1 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk_reg addr2 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk_reg addr3 rst_n vdd 0 sg13g2_dfrbp_1
xreg_din d_q0 d_qn0 din_clk din rst_n vdd 0 sg13g2_dfrbp_1
* the other 7 data registers on the gated data clock
xreg_load0 load_q0 load_qn0 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load1 load_q1 load_qn1 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load2 load_q2 load_qn2 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load3 load_q3 load_qn3 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load4 load_q4 load_qn4 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load5 load_q5 load_qn5 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_load6 load_q6 load_qn6 din_clk 0 rst_n vdd 0 sg13g2_dfrbp_1

* blocks under test
xtiming clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd 0 timing_gen
xclock_reg clk_reg clk vdd 0 sg13g2_buf_4
xdecoder a_q0 a_q1 a_q2 a_q3 wl_en wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 row_decoder
xdriver0 wlb0 wl0 vdd 0 wl_driver
xdriver1 wlb1 wl1 vdd 0 wl_driver
xdriver2 wlb2 wl2 vdd 0 wl_driver
xdriver3 wlb3 wl3 vdd 0 wl_driver
xdriver4 wlb4 wl4 vdd 0 wl_driver
xdriver5 wlb5 wl5 vdd 0 wl_driver
xdriver6 wlb6 wl6 vdd 0 wl_driver
xdriver7 wlb7 wl7 vdd 0 wl_driver
xdriver8 wlb8 wl8 vdd 0 wl_driver
xdriver9 wlb9 wl9 vdd 0 wl_driver
xdriver10 wlb10 wl10 vdd 0 wl_driver
xdriver11 wlb11 wl11 vdd 0 wl_driver
xdriver12 wlb12 wl12 vdd 0 wl_driver
xdriver13 wlb13 wl13 vdd 0 wl_driver
xdriver14 wlb14 wl14 vdd 0 wl_driver
xdriver15 wlb15 wl15 vdd 0 wl_driver

* column 0, all 16 words
xprecharge0 bl0 blb0 pre_n wr_en d_q0 vdd 0 precharge_write
xsense0 bl0 blb0 sae 0 0 0 0 0 sa_out0 vdd 0 sense_amp
xcell0 bl0 blb0 wl0 vdd 0 warh12t
xcell1 bl0 blb0 wl1 vdd 0 warh12t
xcell2 bl0 blb0 wl2 vdd 0 warh12t
xcell3 bl0 blb0 wl3 vdd 0 warh12t
xcell4 bl0 blb0 wl4 vdd 0 warh12t
xcell5 bl0 blb0 wl5 vdd 0 warh12t
xcell6 bl0 blb0 wl6 vdd 0 warh12t
xcell7 bl0 blb0 wl7 vdd 0 warh12t
xcell8 bl0 blb0 wl8 vdd 0 warh12t
xcell9 bl0 blb0 wl9 vdd 0 warh12t
xcell10 bl0 blb0 wl10 vdd 0 warh12t
xcell11 bl0 blb0 wl11 vdd 0 warh12t
xcell12 bl0 blb0 wl12 vdd 0 warh12t
xcell13 bl0 blb0 wl13 vdd 0 warh12t
xcell14 bl0 blb0 wl14 vdd 0 warh12t
xcell15 bl0 blb0 wl15 vdd 0 warh12t

* columns 1 to 7, words 2 and 3 only, for the control and wordline loads; their data input is
* held low, so the data register drives one column as in the core
xprecharge1 bl1 blb1 pre_n wr_en 0 vdd 0 precharge_write
xsense1 bl1 blb1 sae 0 0 0 0 0 sa_out1 vdd 0 sense_amp
xcell2_1 bl1 blb1 wl2 vdd 0 warh12t
xcell3_1 bl1 blb1 wl3 vdd 0 warh12t
xprecharge2 bl2 blb2 pre_n wr_en 0 vdd 0 precharge_write
xsense2 bl2 blb2 sae 0 0 0 0 0 sa_out2 vdd 0 sense_amp
xcell2_2 bl2 blb2 wl2 vdd 0 warh12t
xcell3_2 bl2 blb2 wl3 vdd 0 warh12t
xprecharge3 bl3 blb3 pre_n wr_en 0 vdd 0 precharge_write
xsense3 bl3 blb3 sae 0 0 0 0 0 sa_out3 vdd 0 sense_amp
xcell2_3 bl3 blb3 wl2 vdd 0 warh12t
xcell3_3 bl3 blb3 wl3 vdd 0 warh12t
xprecharge4 bl4 blb4 pre_n wr_en 0 vdd 0 precharge_write
xsense4 bl4 blb4 sae 0 0 0 0 0 sa_out4 vdd 0 sense_amp
xcell2_4 bl4 blb4 wl2 vdd 0 warh12t
xcell3_4 bl4 blb4 wl3 vdd 0 warh12t
xprecharge5 bl5 blb5 pre_n wr_en 0 vdd 0 precharge_write
xsense5 bl5 blb5 sae 0 0 0 0 0 sa_out5 vdd 0 sense_amp
xcell2_5 bl5 blb5 wl2 vdd 0 warh12t
xcell3_5 bl5 blb5 wl3 vdd 0 warh12t
xprecharge6 bl6 blb6 pre_n wr_en 0 vdd 0 precharge_write
xsense6 bl6 blb6 sae 0 0 0 0 0 sa_out6 vdd 0 sense_amp
xcell2_6 bl6 blb6 wl2 vdd 0 warh12t
xcell3_6 bl6 blb6 wl3 vdd 0 warh12t
xprecharge7 bl7 blb7 pre_n wr_en 0 vdd 0 precharge_write
xsense7 bl7 blb7 sae 0 0 0 0 0 sa_out7 vdd 0 sense_amp
xcell2_7 bl7 blb7 wl2 vdd 0 warh12t
xcell3_7 bl7 blb7 wl3 vdd 0 warh12t

* wire load
* bitlines, 80 um each
cwire_bl0 bl0 0 16f
cwire_blb0 blb0 0 16f
cwire_bl1 bl1 0 16f
cwire_blb1 blb1 0 16f
cwire_bl2 bl2 0 16f
cwire_blb2 blb2 0 16f
cwire_bl3 bl3 0 16f
cwire_blb3 blb3 0 16f
cwire_bl4 bl4 0 16f
cwire_blb4 blb4 0 16f
cwire_bl5 bl5 0 16f
cwire_blb5 blb5 0 16f
cwire_bl6 bl6 0 16f
cwire_blb6 blb6 0 16f
cwire_bl7 bl7 0 16f
cwire_blb7 blb7 0 16f
* control lines across 80 um, register outputs over 30 um
cwire_pre_n pre_n 0 16f
cwire_wl_en wl_en 0 6f
cwire_wr_en wr_en 0 16f
cwire_sae sae 0 16f
cwire_clk_reg clk_reg 0 6f
cwire_din_clk din_clk 0 8f
cwire_a_q0 a_q0 0 6f
cwire_a_q1 a_q1 0 6f
cwire_a_q2 a_q2 0 6f
cwire_a_q3 a_q3 0 6f
cwire_d_q0 d_q0 0 6f

* word 3 holds 0 and word 2 holds 1 before they are written
.ic v(xcell3.q)=0 v(xcell3.qn)={vdd} v(xcell3.vl)={vdd} v(xcell3.vr)=0
+ v(xcell2.q)={vdd} v(xcell2.qn)=0 v(xcell2.vl)=0 v(xcell2.vr)={vdd}

* The operating point fails at ss, -40 C, with this many latches, so the run
* starts from zero with the two test words set and settles in the idle cycle.
.tran 5p 72n 0 20p uic
.save v(vdd) v(clk) v(pre_n) v(wl_en) v(wr_en) v(sae) v(wl2) v(wl3) v(wl0) v(bl0) v(blb0) v(sa_out0)
+ v(a_q0) v(xdecoder.a0_t) v(xdecoder.a0_n) v(xtiming.rep_q) v(xtiming.rep_go)
+ v(xcell3.q) v(xcell3.qn) v(xcell3.vl) v(xcell3.vr) v(xcell2.q) v(xcell2.qn) v(xcell2.vl) v(xcell2.vr)
.control
run
let supply = v(vdd)
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply
let settled = supply - 0.01
let split_level = supply - 0.05

* write word 3 (edge at 15 ns)
meas tran clk_w3 when v(clk)=half rise=1 from=14n
meas tran wl_en_w3 when v(wl_en)=half rise=1 from=14n
meas tran wr_en_w3 when v(wr_en)=half rise=1 from=14n
meas tran pre_rise_w3 when v(pre_n)=half rise=1 from=14n
meas tran wl3_rise when v(wl3)=half rise=1 from=14n
meas tran clk_fall_w3 when v(clk)=half fall=1 from=19n
meas tran wl_en_fall_w3 when v(wl_en)=half fall=1 from=19n
meas tran wl3_fall when v(wl3)=half fall=1 from=19n
meas tran pre_fall_w3 when v(pre_n)=half fall=1 from=19n
meas tran wl3_low when v(wl3)=low fall=1 from=19n
meas tran q3_high when v(xcell3.q)=high rise=1 from=14n
meas tran qn3_low when v(xcell3.qn)=low fall=1 from=14n
meas tran vl3_low when v(xcell3.vl)=low fall=1 from=14n
meas tran vr3_high when v(xcell3.vr)=high rise=1 from=14n

* write word 2 (edge at 25 ns)
meas tran clk_w2 when v(clk)=half rise=1 from=24n
meas tran a0_t_settle when v(xdecoder.a0_t)=half fall=1 from=25n
meas tran a0_n_settle when v(xdecoder.a0_n)=half rise=1 from=25n
meas tran a_q0_w2 when v(a_q0)=half fall=1 from=24n
meas tran rep_q_w2 when v(xtiming.rep_q)=half rise=1 from=24n
meas tran rep_go_w2 when v(xtiming.rep_go)=half rise=1 from=24n
meas tran wl_en_w2 when v(wl_en)=half rise=1 from=24n
meas tran wl2_rise when v(wl2)=half rise=1 from=24n
meas tran wl3_during_w2 max v(wl3) from=22n to=32n
meas tran q2_low when v(xcell2.q)=low fall=1 from=24n
meas tran qn2_high when v(xcell2.qn)=high rise=1 from=24n
meas tran vl2_high when v(xcell2.vl)=high rise=1 from=24n
meas tran vr2_low when v(xcell2.vr)=low fall=1 from=24n

* read word 3 (edge at 35 ns)
meas tran clk_r3 when v(clk)=half rise=1 from=34n
meas tran wl_en_r3 when v(wl_en)=half rise=1 from=34n
meas tran sae_r3 when v(sae)=half rise=1 from=34n
meas tran wl2_during_r3 max v(wl2) from=32n to=42n
meas tran wl3_rise_r3 when v(wl3)=half rise=1 from=34n
meas tran blb_split when v(blb0)=split_level fall=1 from=35n
meas tran bl_at_sae find v(bl0) at=sae_r3
meas tran blb_at_sae find v(blb0) at=sae_r3
meas tran sa_out_read find v(sa_out0) at=39.5n
meas tran clk_fall_r3 when v(clk)=half fall=1 from=39n
meas tran sae_fall_r3 when v(sae)=half fall=1 from=39n
meas tran wl3_fall_r3 when v(wl3)=half fall=1 from=39n
meas tran pre_fall_r3 when v(pre_n)=half fall=1 from=39n
meas tran restore_r3 when v(blb0)=settled rise=1 from=40n

* idle after the read (edge at 45 ns), calibration (55 ns) and idle (65 ns)
meas tran pre_n_after_read max v(pre_n) from=44n to=52n
meas tran wl_en_after_read max v(wl_en) from=44n to=52n
meas tran clk_cal when v(clk)=half rise=1 from=54n
meas tran sae_cal when v(sae)=half rise=1 from=54n
meas tran pre_n_cal min v(pre_n) from=56.5n to=59.5n
meas tran wl_en_cal max v(wl_en) from=52n to=62n
meas tran pre_n_idle max v(pre_n) from=64n to=72n
meas tran sae_idle max v(sae) from=64n to=72n

let clk_to_wl_en = wl_en_w3 - clk_w3
let clk_to_wl = wl3_rise - clk_w3
let clk_to_wr_en = wr_en_w3 - clk_w3
let pre_rise_to_wr_en = wr_en_w3 - pre_rise_w3
let clk_to_sae = sae_r3 - clk_r3
let clk_to_sae_cal = sae_cal - clk_cal
let clk_fall_to_wl_en_fall = wl_en_fall_w3 - clk_fall_w3
let clk_fall_to_sae_fall = sae_fall_r3 - clk_fall_r3
let wl_fall_to_pre_fall = pre_fall_w3 - wl3_fall
let wl_low_to_pre_fall = pre_fall_w3 - wl3_low
let wl_fall_to_pre_fall_read = pre_fall_r3 - wl3_fall_r3
let register_to_replica = rep_q_w2 - a_q0_w2
let replica_to_wl_en = wl_en_w2 - rep_go_w2
let address_margin = wl_en_w2 - max(a0_t_settle, a0_n_settle)
let write_w3 = max(max(q3_high, qn3_low), max(vl3_low, vr3_high)) - wl3_rise
let write_w2 = max(max(q2_low, qn2_high), max(vl2_high, vr2_low)) - wl2_rise
let split_at_sae = bl_at_sae - blb_at_sae
let restore_read = restore_r3 - pre_fall_r3
let wl_to_split = blb_split - wl3_rise_r3
let wl_to_sae = sae_r3 - wl3_rise_r3
print clk_to_wl_en clk_to_wl clk_to_wr_en pre_rise_to_wr_en clk_to_sae clk_to_sae_cal
print clk_fall_to_wl_en_fall clk_fall_to_sae_fall wl_fall_to_pre_fall wl_low_to_pre_fall wl_fall_to_pre_fall_read
print register_to_replica replica_to_wl_en address_margin wl3_during_w2 wl2_during_r3 write_w3 write_w2 split_at_sae wl_to_split wl_to_sae sa_out_read restore_read
print pre_n_after_read wl_en_after_read pre_n_cal wl_en_cal pre_n_idle sae_idle
.endc
.end
