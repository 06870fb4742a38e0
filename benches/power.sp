* MEISA power bench: energy a cycle of each block group in alternating reads and writes at 100 MHz
.include ../cells/precharge_write.sp
.include ../cells/sense_amp.sp
.include ../cells/trim_array.sp

* One column with its own supplies for the array and the amplifier. The drawn slice has one supply,
* so this bench takes the slice's schematic blocks. Words 1 to 3 are real cells, and the drains of
* the other 13 (5.7 fF at tt) and 35 um of wire (7 fF) load each bitline.
.subckt power_column bl blb wl1 wl2 wl3 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd_array vdd_sense vss
xcell1 bl blb wl1 vdd_array vss warh12t
xcell2 bl blb wl2 vdd_array vss warh12t
xcell3 bl blb wl3 vdd_array vss warh12t
xprecharge bl blb pre_n wr_en din vdd_array vss precharge_write
xsense bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd_sense vss sense_amp
cload_bl bl vss 13f
cload_blb blb vss 13f
.ends power_column

* supplies, one for each block group
varray vdd_array 0 {vdd}
vsense vdd_sense 0 {vdd}
vrows vdd_rows 0 {vdd}
vtiming vdd_timing 0 {vdd}
vregisters vdd_registers 0 {vdd}
voutputs vdd_outputs 0 {vdd}
vbench vdd_bench 0 {vdd}

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* stimulus, changing on falling edges
* edge   0     1       2              3       4              5       6              7
*        idle  read 1  write 1 0xaa   read 2  write 2 0x55   read 3  write 3 0xaa   read 4
* Words 1 to 3 start as 0x55, 0xaa and 0x55. Edges 3 to 6 are measured: each read changes dout
* and each write turns over all eight bits of its word and of the data registers, as in the
* macro's power window.
vrst_n rst_n_source 0 pwl(0 0 2n 0 2.05n {vdd})
vce ce_source 0 pwl(0 0 10n 0 10.05n {vdd})
vwe we_source 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0)
vaddr0 addr0_source 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0 50n 0 50.05n {vdd} 70n {vdd} 70.05n 0)
vaddr1 addr1_source 0 pwl(0 0 30n 0 30.05n {vdd} 70n {vdd} 70.05n 0)
vaddr2 addr2_source 0 pwl(0 0 70n 0 70.05n {vdd})
vdin_odd din_odd_source 0 pwl(0 0 10n 0 10.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd})
vdin_even din_even_source 0 pwl(0 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0)
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we we_source vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xdrive_addr2 addr2 addr2_source vdd_bench 0 sg13g2_buf_1
xdrive_addr3 addr3 0 vdd_bench 0 sg13g2_buf_1
xdrive_din0 din0 din_even_source vdd_bench 0 sg13g2_buf_1
xdrive_din1 din1 din_odd_source vdd_bench 0 sg13g2_buf_1
xdrive_din2 din2 din_even_source vdd_bench 0 sg13g2_buf_1
xdrive_din3 din3 din_odd_source vdd_bench 0 sg13g2_buf_1
xdrive_din4 din4 din_even_source vdd_bench 0 sg13g2_buf_1
xdrive_din5 din5 din_odd_source vdd_bench 0 sg13g2_buf_1
xdrive_din6 din6 din_even_source vdd_bench 0 sg13g2_buf_1
xdrive_din7 din7 din_odd_source vdd_bench 0 sg13g2_buf_1

* calibration done, trim at mid code 16
xdrive_ready ready vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_cal cal 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim_low trim_low 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim_high trim_high vdd_bench vdd_bench 0 sg13g2_buf_1

* timing generator
xtiming clk rst_n ce_q we_q cal clk_reg pre_n wl_en wr_en sae vdd_timing 0 timing_gen

* registers, clock and clock gate, as in the core
xclock_reg clk_reg clk vdd_registers 0 sg13g2_buf_4
xce_gate ce_ready ce ready vdd_registers 0 sg13g2_and2_1
xdin_enable din_enable ce ready we vdd_registers 0 sg13g2_and3_1
xdin_gate din_clk clk din_enable vdd_registers 0 sg13g2_lgcp_1
xreg_ce ce_q ce_qn clk_reg ce_ready rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_we we_q we_qn clk_reg we rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_addr0 a_q0 a_qn0 clk_reg addr0 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk_reg addr1 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk_reg addr2 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk_reg addr3 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din0 d_q0 d_qn0 din_clk din0 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din1 d_q1 d_qn1 din_clk din1 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din2 d_q2 d_qn2 din_clk din2 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din3 d_q3 d_qn3 din_clk din3 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din4 d_q4 d_qn4 din_clk din4 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din5 d_q5 d_qn5 din_clk din5 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din6 d_q6 d_qn6 din_clk din6 rst_n vdd_registers 0 sg13g2_dfrbp_1
xreg_din7 d_q7 d_qn7 din_clk din7 rst_n vdd_registers 0 sg13g2_dfrbp_1

* rows
xdecoder a_q0 a_q1 a_q2 a_q3 wl_en wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd_rows 0 row_decoder
xdriver0 wlb0 wl0 vdd_rows 0 wl_driver
xdriver1 wlb1 wl1 vdd_rows 0 wl_driver
xdriver2 wlb2 wl2 vdd_rows 0 wl_driver
xdriver3 wlb3 wl3 vdd_rows 0 wl_driver
xdriver4 wlb4 wl4 vdd_rows 0 wl_driver
xdriver5 wlb5 wl5 vdd_rows 0 wl_driver
xdriver6 wlb6 wl6 vdd_rows 0 wl_driver
xdriver7 wlb7 wl7 vdd_rows 0 wl_driver
xdriver8 wlb8 wl8 vdd_rows 0 wl_driver
xdriver9 wlb9 wl9 vdd_rows 0 wl_driver
xdriver10 wlb10 wl10 vdd_rows 0 wl_driver
xdriver11 wlb11 wl11 vdd_rows 0 wl_driver
xdriver12 wlb12 wl12 vdd_rows 0 wl_driver
xdriver13 wlb13 wl13 vdd_rows 0 wl_driver
xdriver14 wlb14 wl14 vdd_rows 0 wl_driver
xdriver15 wlb15 wl15 vdd_rows 0 wl_driver

* columns
xcolumn0 bl0 blb0 wl1 wl2 wl3 pre_n wr_en d_q0 sae trim_low trim_low trim_low trim_low trim_high sa_out0 vdd_array vdd_sense 0 power_column
xcolumn1 bl1 blb1 wl1 wl2 wl3 pre_n wr_en d_q1 sae trim_low trim_low trim_low trim_low trim_high sa_out1 vdd_array vdd_sense 0 power_column
xcolumn2 bl2 blb2 wl1 wl2 wl3 pre_n wr_en d_q2 sae trim_low trim_low trim_low trim_low trim_high sa_out2 vdd_array vdd_sense 0 power_column
xcolumn3 bl3 blb3 wl1 wl2 wl3 pre_n wr_en d_q3 sae trim_low trim_low trim_low trim_low trim_high sa_out3 vdd_array vdd_sense 0 power_column
xcolumn4 bl4 blb4 wl1 wl2 wl3 pre_n wr_en d_q4 sae trim_low trim_low trim_low trim_low trim_high sa_out4 vdd_array vdd_sense 0 power_column
xcolumn5 bl5 blb5 wl1 wl2 wl3 pre_n wr_en d_q5 sae trim_low trim_low trim_low trim_low trim_high sa_out5 vdd_array vdd_sense 0 power_column
xcolumn6 bl6 blb6 wl1 wl2 wl3 pre_n wr_en d_q6 sae trim_low trim_low trim_low trim_low trim_high sa_out6 vdd_array vdd_sense 0 power_column
xcolumn7 bl7 blb7 wl1 wl2 wl3 pre_n wr_en d_q7 sae trim_low trim_low trim_low trim_low trim_high sa_out7 vdd_array vdd_sense 0 power_column

* data out
xout0 dout0 sa_out0 vdd_outputs 0 sg13g2_buf_2
xout1 dout1 sa_out1 vdd_outputs 0 sg13g2_buf_2
xout2 dout2 sa_out2 vdd_outputs 0 sg13g2_buf_2
xout3 dout3 sa_out3 vdd_outputs 0 sg13g2_buf_2
xout4 dout4 sa_out4 vdd_outputs 0 sg13g2_buf_2
xout5 dout5 sa_out5 vdd_outputs 0 sg13g2_buf_2
xout6 dout6 sa_out6 vdd_outputs 0 sg13g2_buf_2
xout7 dout7 sa_out7 vdd_outputs 0 sg13g2_buf_2
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

* wire load, as in the core
cpre_n pre_n 0 16f
cwl_en wl_en 0 6f
cwr_en wr_en 0 16f
csae sae 0 16f
cclk_reg clk_reg 0 6f
cdin_clk din_clk 0 8f
ca_q0 a_q0 0 6f
ca_q1 a_q1 0 6f
ca_q2 a_q2 0 6f
ca_q3 a_q3 0 6f
cd_q0 d_q0 0 6f
cd_q1 d_q1 0 6f
cd_q2 d_q2 0 6f
cd_q3 d_q3 0 6f
cd_q4 d_q4 0 6f
cd_q5 d_q5 0 6f
cd_q6 d_q6 0 6f
cd_q7 d_q7 0 6f

* words 1 and 3 hold 0x55, word 2 0xaa: bit i is 1 in odd columns of word 2 and even ones of words 1, 3
.ic v(xcolumn0.xcell1.q)={vdd} v(xcolumn0.xcell1.qn)=0 v(xcolumn0.xcell1.vl)=0 v(xcolumn0.xcell1.vr)={vdd}
+ v(xcolumn0.xcell2.q)=0 v(xcolumn0.xcell2.qn)={vdd} v(xcolumn0.xcell2.vl)={vdd} v(xcolumn0.xcell2.vr)=0
+ v(xcolumn0.xcell3.q)={vdd} v(xcolumn0.xcell3.qn)=0 v(xcolumn0.xcell3.vl)=0 v(xcolumn0.xcell3.vr)={vdd}
+ v(xcolumn1.xcell1.q)=0 v(xcolumn1.xcell1.qn)={vdd} v(xcolumn1.xcell1.vl)={vdd} v(xcolumn1.xcell1.vr)=0
+ v(xcolumn1.xcell2.q)={vdd} v(xcolumn1.xcell2.qn)=0 v(xcolumn1.xcell2.vl)=0 v(xcolumn1.xcell2.vr)={vdd}
+ v(xcolumn1.xcell3.q)=0 v(xcolumn1.xcell3.qn)={vdd} v(xcolumn1.xcell3.vl)={vdd} v(xcolumn1.xcell3.vr)=0
+ v(xcolumn2.xcell1.q)={vdd} v(xcolumn2.xcell1.qn)=0 v(xcolumn2.xcell1.vl)=0 v(xcolumn2.xcell1.vr)={vdd}
+ v(xcolumn2.xcell2.q)=0 v(xcolumn2.xcell2.qn)={vdd} v(xcolumn2.xcell2.vl)={vdd} v(xcolumn2.xcell2.vr)=0
+ v(xcolumn2.xcell3.q)={vdd} v(xcolumn2.xcell3.qn)=0 v(xcolumn2.xcell3.vl)=0 v(xcolumn2.xcell3.vr)={vdd}
+ v(xcolumn3.xcell1.q)=0 v(xcolumn3.xcell1.qn)={vdd} v(xcolumn3.xcell1.vl)={vdd} v(xcolumn3.xcell1.vr)=0
+ v(xcolumn3.xcell2.q)={vdd} v(xcolumn3.xcell2.qn)=0 v(xcolumn3.xcell2.vl)=0 v(xcolumn3.xcell2.vr)={vdd}
+ v(xcolumn3.xcell3.q)=0 v(xcolumn3.xcell3.qn)={vdd} v(xcolumn3.xcell3.vl)={vdd} v(xcolumn3.xcell3.vr)=0
+ v(xcolumn4.xcell1.q)={vdd} v(xcolumn4.xcell1.qn)=0 v(xcolumn4.xcell1.vl)=0 v(xcolumn4.xcell1.vr)={vdd}
+ v(xcolumn4.xcell2.q)=0 v(xcolumn4.xcell2.qn)={vdd} v(xcolumn4.xcell2.vl)={vdd} v(xcolumn4.xcell2.vr)=0
+ v(xcolumn4.xcell3.q)={vdd} v(xcolumn4.xcell3.qn)=0 v(xcolumn4.xcell3.vl)=0 v(xcolumn4.xcell3.vr)={vdd}
+ v(xcolumn5.xcell1.q)=0 v(xcolumn5.xcell1.qn)={vdd} v(xcolumn5.xcell1.vl)={vdd} v(xcolumn5.xcell1.vr)=0
+ v(xcolumn5.xcell2.q)={vdd} v(xcolumn5.xcell2.qn)=0 v(xcolumn5.xcell2.vl)=0 v(xcolumn5.xcell2.vr)={vdd}
+ v(xcolumn5.xcell3.q)=0 v(xcolumn5.xcell3.qn)={vdd} v(xcolumn5.xcell3.vl)={vdd} v(xcolumn5.xcell3.vr)=0
+ v(xcolumn6.xcell1.q)={vdd} v(xcolumn6.xcell1.qn)=0 v(xcolumn6.xcell1.vl)=0 v(xcolumn6.xcell1.vr)={vdd}
+ v(xcolumn6.xcell2.q)=0 v(xcolumn6.xcell2.qn)={vdd} v(xcolumn6.xcell2.vl)={vdd} v(xcolumn6.xcell2.vr)=0
+ v(xcolumn6.xcell3.q)={vdd} v(xcolumn6.xcell3.qn)=0 v(xcolumn6.xcell3.vl)=0 v(xcolumn6.xcell3.vr)={vdd}
+ v(xcolumn7.xcell1.q)=0 v(xcolumn7.xcell1.qn)={vdd} v(xcolumn7.xcell1.vl)={vdd} v(xcolumn7.xcell1.vr)=0
+ v(xcolumn7.xcell2.q)={vdd} v(xcolumn7.xcell2.qn)=0 v(xcolumn7.xcell2.vl)=0 v(xcolumn7.xcell2.vr)={vdd}
+ v(xcolumn7.xcell3.q)=0 v(xcolumn7.xcell3.qn)={vdd} v(xcolumn7.xcell3.vl)={vdd} v(xcolumn7.xcell3.vr)=0

.options method=gear reltol=1e-4
.save v(vdd_array) v(sae) v(xcolumn0.xcell2.q) v(xcolumn1.xcell2.q) v(xcolumn0.xcell3.q) v(xcolumn1.xcell3.q) v(wl1) v(wl2) v(wl3) v(dout0) v(dout1) v(bl0) v(blb0)
+ i(varray) i(vsense) i(vrows) i(vtiming) i(vregisters) i(voutputs)

.control
tran 20p 75n 0 100p uic
let supply = v(vdd_array)[length(v(vdd_array)) - 1]
let half = supply / 2
let window_start = 35e-9
let window_end = 75e-9
let cycles = 4

* A failed measure keeps the value it starts from, which no supply charge or node voltage can
* reach, and then the deck prints an error and no figure.
let unmeasured = 1e30
let charge_sense = unmeasured
let charge_array = unmeasured
let charge_rows = unmeasured
let charge_timing = unmeasured
let charge_registers = unmeasured
let charge_outputs = unmeasured
let out0_read2 = unmeasured
let out0_read3 = unmeasured
let out1_read2 = unmeasured
let out1_read3 = unmeasured
let q0_write2 = unmeasured
let q1_write2 = unmeasured
let q0_write3 = unmeasured
let q1_write3 = unmeasured

* supply charge of each group over edges 3 to 6
meas tran charge_sense integ i(vsense) from=$&window_start to=$&window_end
meas tran charge_array integ i(varray) from=$&window_start to=$&window_end
meas tran charge_rows integ i(vrows) from=$&window_start to=$&window_end
meas tran charge_timing integ i(vtiming) from=$&window_start to=$&window_end
meas tran charge_registers integ i(vregisters) from=$&window_start to=$&window_end
meas tran charge_outputs integ i(voutputs) from=$&window_start to=$&window_end

* dout after each measured read, and the written cells at the end
meas tran out0_read2 find v(dout0) at=43e-9
meas tran out0_read3 find v(dout0) at=63e-9
meas tran out1_read2 find v(dout1) at=43e-9
meas tran out1_read3 find v(dout1) at=63e-9
meas tran q0_write2 find v(xcolumn0.xcell2.q) at=$&window_end
meas tran q1_write2 find v(xcolumn1.xcell2.q) at=$&window_end
meas tran q0_write3 find v(xcolumn0.xcell3.q) at=$&window_end
meas tran q1_write3 find v(xcolumn1.xcell3.q) at=$&window_end

let charges = vector(6)
let charges[0] = charge_sense
let charges[1] = charge_array
let charges[2] = charge_rows
let charges[3] = charge_timing
let charges[4] = charge_registers
let charges[5] = charge_outputs
let levels = vector(8)
let levels[0] = out0_read2
let levels[1] = out0_read3
let levels[2] = out1_read2
let levels[3] = out1_read3
let levels[4] = q0_write2
let levels[5] = q1_write2
let levels[6] = q0_write3
let levels[7] = q1_write3
let measured = (vecmax(abs(charges)) lt unmeasured) and (vecmax(abs(levels)) lt unmeasured)

* An error in the test above leaves measured undefined, which takes the error branch too.
if measured eq 1
  * energy a cycle of each group
  let sense_pj = -charge_sense * supply / cycles * 1e12
  let array_pj = -charge_array * supply / cycles * 1e12
  let rows_pj = -charge_rows * supply / cycles * 1e12
  let timing_pj = -charge_timing * supply / cycles * 1e12
  let registers_pj = -charge_registers * supply / cycles * 1e12
  let outputs_pj = -charge_outputs * supply / cycles * 1e12
  let total_pj = sense_pj + array_pj + rows_pj + timing_pj + registers_pj + outputs_pj
  let periphery_pj = total_pj - sense_pj
  let total_mw = total_pj * 1e-12 / 10e-9 * 1e3

  * Words 2 and 3 are read as 0xaa and 0x55 after a read of 0x55, so each read changes dout0 and
  * dout1, and each write turns its word over.
  let reads_ok = (out0_read2 lt half) and (out0_read3 gt half) and (out1_read2 gt half) and (out1_read3 lt half)
  let writes_ok = (q0_write2 gt half) and (q1_write2 lt half) and (q0_write3 lt half) and (q1_write3 gt half)

  echo "sense_pj = $&sense_pj"
  echo "array_pj = $&array_pj"
  echo "rows_pj = $&rows_pj"
  echo "timing_pj = $&timing_pj"
  echo "registers_pj = $&registers_pj"
  echo "outputs_pj = $&outputs_pj"
  echo "periphery_pj = $&periphery_pj"
  echo "total_pj = $&total_pj"
  echo "total_mw = $&total_mw"
  echo "reads_ok = $&reads_ok"
  echo "writes_ok = $&writes_ok"
else
  echo "error: a measure of the power bench found no value"
end
.endc
