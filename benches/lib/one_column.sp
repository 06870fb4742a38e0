* One column of the core with its decoder, wordline drivers, timing and input registers
.include ../../cells/column.sp

.subckt one_column clk rst_n ce we addr0 addr1 addr2 addr3 din ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout din_clk vdd vss
xtiming clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd vss timing_gen
xclock_reg clk_reg clk vdd vss sg13g2_buf_4
xce_gate ce_ready ce ready vdd vss sg13g2_and2_1

* data register clock gate, as in the core
xdin_enable din_enable ce ready we vdd vss sg13g2_and3_1
xdin_gate din_clk clk din_enable vdd vss sg13g2_lgcp_1

* input registers
xreg_ce ce_q ce_qn clk_reg ce_ready rst_n vdd vss sg13g2_dfrbp_1
xreg_we we_q we_qn clk_reg we rst_n vdd vss sg13g2_dfrbp_1
xreg_addr0 a_q0 a_qn0 clk_reg addr0 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk_reg addr1 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk_reg addr2 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk_reg addr3 rst_n vdd vss sg13g2_dfrbp_1
xreg_din d_q d_qn din_clk din rst_n vdd vss sg13g2_dfrbp_1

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

* the measured column
xcolumn bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss column
xout dout sa_out vdd vss sg13g2_buf_2

* the other seven columns: a column slice each, its cells on words 2 and 3, with the drains of the
* other 14 cells (6 fF at tt) and 35 um of wire (7 fF) on each bitline. Their data input is held
* low, so the data register drives one column as in the core.
xother1 bl_1 blb_1 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out1 vdd vss column_slice
xother2 bl_2 blb_2 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out2 vdd vss column_slice
xother3 bl_3 blb_3 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out3 vdd vss column_slice
xother4 bl_4 blb_4 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out4 vdd vss column_slice
xother5 bl_5 blb_5 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out5 vdd vss column_slice
xother6 bl_6 blb_6 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out6 vdd vss column_slice
xother7 bl_7 blb_7 wl2 wl3 pre_n wr_en vss sae vss vss vss vss vdd spare_out7 vdd vss column_slice
cother_bl1 bl_1 vss 13f
cother_blb1 blb_1 vss 13f
cother_bl2 bl_2 vss 13f
cother_blb2 blb_2 vss 13f
cother_bl3 bl_3 vss 13f
cother_blb3 blb_3 vss 13f
cother_bl4 bl_4 vss 13f
cother_blb4 blb_4 vss 13f
cother_bl5 bl_5 vss 13f
cother_blb5 blb_5 vss 13f
cother_bl6 bl_6 vss 13f
cother_blb6 blb_6 vss 13f
cother_bl7 bl_7 vss 13f
cother_blb7 blb_7 vss 13f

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
cd_q d_q vss 6f
.ends one_column

* The other seven data registers of the core, on the gated data clock. A bench whose accesses are
* all reads never runs that clock and may leave them out.
.subckt data_registers din_clk rst_n vdd vss
xreg_spare0 spare_q0 spare_qn0 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare1 spare_q1 spare_qn1 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare2 spare_q2 spare_qn2 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare3 spare_q3 spare_qn3 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare4 spare_q4 spare_qn4 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare5 spare_q5 spare_qn5 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
xreg_spare6 spare_q6 spare_qn6 din_clk vss rst_n vdd vss sg13g2_dfrbp_1
.ends data_registers
