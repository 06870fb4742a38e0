* Read path of the core without its data: registers, timing, decoder and drivers, loaded by eight column slices
.subckt model_path clk rst_n ce we addr0 addr1 addr2 addr3 ready cal trim0 trim1 trim2 trim3 trim4 wl2 wl3 sae vdd vss
xtiming clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd vss timing_gen
xclock_reg clk_reg clk vdd vss sg13g2_buf_4
xce_gate ce_ready ce ready vdd vss sg13g2_and2_1

* data clock gate, a load on clk as in the core
xdin_enable din_enable ce ready we vdd vss sg13g2_and3_1
xdin_gate din_clk clk din_enable vdd vss sg13g2_lgcp_1

* input registers
xreg_ce ce_q ce_qn clk_reg ce_ready rst_n vdd vss sg13g2_dfrbp_1
xreg_we we_q we_qn clk_reg we rst_n vdd vss sg13g2_dfrbp_1
xreg_addr0 a_q0 a_qn0 clk_reg addr0 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk_reg addr1 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk_reg addr2 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk_reg addr3 rst_n vdd vss sg13g2_dfrbp_1

* rows
xdecoder a_q0 a_q1 a_q2 a_q3 wl_en wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vss row_decoder
xdriver0 wlb0 wl0 vdd vss wl_driver
xdriver1 wlb1 wl1 vdd vss wl_driver
xdriver2 wlb2 wl2 vdd vss wl_driver
xdriver3 wlb3 wl3 vdd vss wl_driver
xdriver4 wlb4 wl4 vdd vss wl_driver
xdriver5 wlb5 wl5 vdd vss wl_driver
xdriver6 wlb6 wl6 vdd vss wl_driver
xdriver7 wlb7 wl7 vdd vss wl_driver
xdriver8 wlb8 wl8 vdd vss wl_driver
xdriver9 wlb9 wl9 vdd vss wl_driver
xdriver10 wlb10 wl10 vdd vss wl_driver
xdriver11 wlb11 wl11 vdd vss wl_driver
xdriver12 wlb12 wl12 vdd vss wl_driver
xdriver13 wlb13 wl13 vdd vss wl_driver
xdriver14 wlb14 wl14 vdd vss wl_driver
xdriver15 wlb15 wl15 vdd vss wl_driver

* loads: eight column slices, their cells on words 2 and 3
* Each bitline carries the drains of the other 14 cells (6 fF at tt) and 35 um
* of wire (7 fF), as in the column bench's other columns.
xload0 bl_0 blb_0 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out0 vdd vss column_slice
xload1 bl_1 blb_1 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out1 vdd vss column_slice
xload2 bl_2 blb_2 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out2 vdd vss column_slice
xload3 bl_3 blb_3 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out3 vdd vss column_slice
xload4 bl_4 blb_4 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out4 vdd vss column_slice
xload5 bl_5 blb_5 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out5 vdd vss column_slice
xload6 bl_6 blb_6 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out6 vdd vss column_slice
xload7 bl_7 blb_7 wl2 wl3 pre_n wr_en vss sae trim0 trim1 trim2 trim3 trim4 out7 vdd vss column_slice
cload_bl0 bl_0 vss 13f
cload_blb0 blb_0 vss 13f
cload_bl1 bl_1 vss 13f
cload_blb1 blb_1 vss 13f
cload_bl2 bl_2 vss 13f
cload_blb2 blb_2 vss 13f
cload_bl3 bl_3 vss 13f
cload_blb3 blb_3 vss 13f
cload_bl4 bl_4 vss 13f
cload_blb4 blb_4 vss 13f
cload_bl5 bl_5 vss 13f
cload_blb5 blb_5 vss 13f
cload_bl6 bl_6 vss 13f
cload_blb6 blb_6 vss 13f
cload_bl7 bl_7 vss 13f
cload_blb7 blb_7 vss 13f

* wire load, as in the core
cpre_n pre_n vss 16f
cwl_en wl_en vss 6f
cwr_en wr_en vss 16f
csae sae vss 16f
cclk_reg clk_reg vss 6f
cdin_clk din_clk vss 8f
ca_q0 a_q0 vss 6f
ca_q1 a_q1 vss 6f
ca_q2 a_q2 vss 6f
ca_q3 a_q3 vss 6f
.ends model_path
