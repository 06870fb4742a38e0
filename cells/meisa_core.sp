* MEISA core: 16 words of 8 bits with decoder, drivers, timing, input registers and outputs
.include column.sp

.subckt meisa_core clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 cal ready trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd vss
xtiming clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd vss timing_gen

* register clock
xclock_reg clk_reg clk vdd vss sg13g2_buf_4 $ six registers, the replica register and 30 um of wire

* accesses only once calibrated
xce_gate ce_ready ce ready vdd vss sg13g2_and2_1

* data register clock gate
* The eight data registers take the clock only in a write. The enable is set up
* from the inputs half a cycle before the edge. The gate takes the clock input
* itself, so that it stands in for the register clock buffer and the data
* settle with the address. Data that came later left both write devices of a
* column on at once, and at ff and 125 C the delayed wr_en that would cure it
* let the cell discharge the floating high bitline before the write finished.
xdin_enable din_enable ce ready we vdd vss sg13g2_and3_1
xdin_gate din_clk clk din_enable vdd vss sg13g2_lgcp_1

* input registers
xreg_ce ce_q ce_qn clk_reg ce_ready rst_n vdd vss sg13g2_dfrbp_1
xreg_we we_q we_qn clk_reg we rst_n vdd vss sg13g2_dfrbp_1
xreg_addr0 a_q0 a_qn0 clk_reg addr0 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk_reg addr1 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk_reg addr2 rst_n vdd vss sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk_reg addr3 rst_n vdd vss sg13g2_dfrbp_1
xreg_din0 d_q0 d_qn0 din_clk din0 rst_n vdd vss sg13g2_dfrbp_1
xreg_din1 d_q1 d_qn1 din_clk din1 rst_n vdd vss sg13g2_dfrbp_1
xreg_din2 d_q2 d_qn2 din_clk din2 rst_n vdd vss sg13g2_dfrbp_1
xreg_din3 d_q3 d_qn3 din_clk din3 rst_n vdd vss sg13g2_dfrbp_1
xreg_din4 d_q4 d_qn4 din_clk din4 rst_n vdd vss sg13g2_dfrbp_1
xreg_din5 d_q5 d_qn5 din_clk din5 rst_n vdd vss sg13g2_dfrbp_1
xreg_din6 d_q6 d_qn6 din_clk din6 rst_n vdd vss sg13g2_dfrbp_1
xreg_din7 d_q7 d_qn7 din_clk din7 rst_n vdd vss sg13g2_dfrbp_1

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

* columns
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q0 sae trim0 trim1 trim2 trim3 trim4 sa_out0 vdd vss column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q1 sae trim5 trim6 trim7 trim8 trim9 sa_out1 vdd vss column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q2 sae trim10 trim11 trim12 trim13 trim14 sa_out2 vdd vss column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q3 sae trim15 trim16 trim17 trim18 trim19 sa_out3 vdd vss column
xcolumn4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q4 sae trim20 trim21 trim22 trim23 trim24 sa_out4 vdd vss column
xcolumn5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q5 sae trim25 trim26 trim27 trim28 trim29 sa_out5 vdd vss column
xcolumn6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q6 sae trim30 trim31 trim32 trim33 trim34 sa_out6 vdd vss column
xcolumn7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en d_q7 sae trim35 trim36 trim37 trim38 trim39 sa_out7 vdd vss column

* data out
xout0 dout0 sa_out0 vdd vss sg13g2_buf_2
xout1 dout1 sa_out1 vdd vss sg13g2_buf_2
xout2 dout2 sa_out2 vdd vss sg13g2_buf_2
xout3 dout3 sa_out3 vdd vss sg13g2_buf_2
xout4 dout4 sa_out4 vdd vss sg13g2_buf_2
xout5 dout5 sa_out5 vdd vss sg13g2_buf_2
xout6 dout6 sa_out6 vdd vss sg13g2_buf_2
xout7 dout7 sa_out7 vdd vss sg13g2_buf_2

* wire load, 80 um across the columns for each control line, 30 um from register to column or decoder,
* 30 um of register clock and 40 um of gated data clock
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
cd_q0 d_q0 vss 6f
cd_q1 d_q1 vss 6f
cd_q2 d_q2 vss 6f
cd_q3 d_q3 vss 6f
cd_q4 d_q4 vss 6f
cd_q5 d_q5 vss 6f
cd_q6 d_q6 vss 6f
cd_q7 d_q7 vss 6f
.ends meisa_core
