* MEISA macro bench: calibration, checkerboard and inverse on all 16 words, active power
.include ../cells/meisa_core.sp

* supplies
* The run starts from an operating point at full supply. A supply ramp from 0 V stopped with
* 'timestep too small' inside the ramp at ss with the truncation tolerance below, and without
* rshunt the operating point failed at ss through gmin and source stepping. The 1 TOhm shunts
* draw about 1 nA in all.
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 100 MHz clock through a kit buffer
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* controller and stimulus in Icarus
.model to_digital adc_bridge in_low=0.45 in_high=0.65 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
* The controller's outputs change one kit flip-flop clock-to-output after the edge (sg13g2_dfrbp_1,
* typical Liberty, 0.1 ns clock slew and a light load), not at d_cosim's default of 1 ns.
.model logic d_cosim simulation="ivlng" delay=250p sim_args=["$ROOT/build/rtl/macro_cosim.vvp"]
asense [clk sa_out7 sa_out6 sa_out5 sa_out4 sa_out3 sa_out2 sa_out1 sa_out0] [d_clk d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0] to_digital
alogic [d_clk d_sa7 d_sa6 d_sa5 d_sa4 d_sa3 d_sa2 d_sa1 d_sa0] [d_cal d_ready d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rst_n d_ce d_we d_addr3 d_addr2 d_addr1 d_addr0 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] logic
adrive [d_cal d_ready d_trim39 d_trim38 d_trim37 d_trim36 d_trim35 d_trim34 d_trim33 d_trim32 d_trim31 d_trim30 d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20 d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10 d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rst_n d_ce d_we d_addr3 d_addr2 d_addr1 d_addr0 d_din7 d_din6 d_din5 d_din4 d_din3 d_din2 d_din1 d_din0] [a_cal a_ready a_trim39 a_trim38 a_trim37 a_trim36 a_trim35 a_trim34 a_trim33 a_trim32 a_trim31 a_trim30 a_trim29 a_trim28 a_trim27 a_trim26 a_trim25 a_trim24 a_trim23 a_trim22 a_trim21 a_trim20 a_trim19 a_trim18 a_trim17 a_trim16 a_trim15 a_trim14 a_trim13 a_trim12 a_trim11 a_trim10 a_trim9 a_trim8 a_trim7 a_trim6 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_rst_n a_ce a_we a_addr3 a_addr2 a_addr1 a_addr0 a_din7 a_din6 a_din5 a_din4 a_din3 a_din2 a_din1 a_din0] to_analog

* real edges into the core
xdrive_cal cal a_cal vdd_bench 0 sg13g2_buf_1
xdrive_ready ready a_ready vdd_bench 0 sg13g2_buf_1
xdrive_trim39 trim39 a_trim39 vdd_bench 0 sg13g2_buf_1
xdrive_trim38 trim38 a_trim38 vdd_bench 0 sg13g2_buf_1
xdrive_trim37 trim37 a_trim37 vdd_bench 0 sg13g2_buf_1
xdrive_trim36 trim36 a_trim36 vdd_bench 0 sg13g2_buf_1
xdrive_trim35 trim35 a_trim35 vdd_bench 0 sg13g2_buf_1
xdrive_trim34 trim34 a_trim34 vdd_bench 0 sg13g2_buf_1
xdrive_trim33 trim33 a_trim33 vdd_bench 0 sg13g2_buf_1
xdrive_trim32 trim32 a_trim32 vdd_bench 0 sg13g2_buf_1
xdrive_trim31 trim31 a_trim31 vdd_bench 0 sg13g2_buf_1
xdrive_trim30 trim30 a_trim30 vdd_bench 0 sg13g2_buf_1
xdrive_trim29 trim29 a_trim29 vdd_bench 0 sg13g2_buf_1
xdrive_trim28 trim28 a_trim28 vdd_bench 0 sg13g2_buf_1
xdrive_trim27 trim27 a_trim27 vdd_bench 0 sg13g2_buf_1
xdrive_trim26 trim26 a_trim26 vdd_bench 0 sg13g2_buf_1
xdrive_trim25 trim25 a_trim25 vdd_bench 0 sg13g2_buf_1
xdrive_trim24 trim24 a_trim24 vdd_bench 0 sg13g2_buf_1
xdrive_trim23 trim23 a_trim23 vdd_bench 0 sg13g2_buf_1
xdrive_trim22 trim22 a_trim22 vdd_bench 0 sg13g2_buf_1
xdrive_trim21 trim21 a_trim21 vdd_bench 0 sg13g2_buf_1
xdrive_trim20 trim20 a_trim20 vdd_bench 0 sg13g2_buf_1
xdrive_trim19 trim19 a_trim19 vdd_bench 0 sg13g2_buf_1
xdrive_trim18 trim18 a_trim18 vdd_bench 0 sg13g2_buf_1
xdrive_trim17 trim17 a_trim17 vdd_bench 0 sg13g2_buf_1
xdrive_trim16 trim16 a_trim16 vdd_bench 0 sg13g2_buf_1
xdrive_trim15 trim15 a_trim15 vdd_bench 0 sg13g2_buf_1
xdrive_trim14 trim14 a_trim14 vdd_bench 0 sg13g2_buf_1
xdrive_trim13 trim13 a_trim13 vdd_bench 0 sg13g2_buf_1
xdrive_trim12 trim12 a_trim12 vdd_bench 0 sg13g2_buf_1
xdrive_trim11 trim11 a_trim11 vdd_bench 0 sg13g2_buf_1
xdrive_trim10 trim10 a_trim10 vdd_bench 0 sg13g2_buf_1
xdrive_trim9 trim9 a_trim9 vdd_bench 0 sg13g2_buf_1
xdrive_trim8 trim8 a_trim8 vdd_bench 0 sg13g2_buf_1
xdrive_trim7 trim7 a_trim7 vdd_bench 0 sg13g2_buf_1
xdrive_trim6 trim6 a_trim6 vdd_bench 0 sg13g2_buf_1
xdrive_trim5 trim5 a_trim5 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 a_trim4 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 a_trim3 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 a_trim2 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 a_trim1 vdd_bench 0 sg13g2_buf_1
xdrive_trim0 trim0 a_trim0 vdd_bench 0 sg13g2_buf_1
xdrive_rst_n rst_n a_rst_n vdd_bench 0 sg13g2_buf_1
xdrive_ce ce a_ce vdd_bench 0 sg13g2_buf_1
xdrive_we we a_we vdd_bench 0 sg13g2_buf_1
xdrive_addr3 addr3 a_addr3 vdd_bench 0 sg13g2_buf_1
xdrive_addr2 addr2 a_addr2 vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 a_addr1 vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 a_addr0 vdd_bench 0 sg13g2_buf_1
xdrive_din7 din7 a_din7 vdd_bench 0 sg13g2_buf_1
xdrive_din6 din6 a_din6 vdd_bench 0 sg13g2_buf_1
xdrive_din5 din5 a_din5 vdd_bench 0 sg13g2_buf_1
xdrive_din4 din4 a_din4 vdd_bench 0 sg13g2_buf_1
xdrive_din3 din3 a_din3 vdd_bench 0 sg13g2_buf_1
xdrive_din2 din2 a_din2 vdd_bench 0 sg13g2_buf_1
xdrive_din1 din1 a_din1 vdd_bench 0 sg13g2_buf_1
xdrive_din0 din0 a_din0 vdd_bench 0 sg13g2_buf_1

* core and its loads
xcore clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 cal ready trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 meisa_core
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f

* ngspice cuts the truncation tolerance trtol from 7 to 1 in any circuit with XSPICE devices, which
* takes far more time points for the same levels, so xtrtol sets it back up. With the cap_cmim trim
* the trapezoidal rule at xtrtol=7 stopped with 'timestep too small' at tt, ss and fs, and at
* xtrtol=4 it ran all five corners (doc/failures.md). Nearly all of the time is the PSP models'
* evaluation, about 28 ms a Newton iteration; KLU keeps the solve of the 12,000 equations under
* 1 % of it.
.options rshunt=1e12 method=trap reltol=1e-3 xtrtol=4 klu
.save v(vdd) v(ready) v(ce) v(we) v(xcore.wl3) v(xcore.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22) v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31) v(trim32) v(trim33) v(trim34) v(trim35) v(trim36) v(trim37) v(trim38) v(trim39) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7) i(vcore)

.control
* reltol 1e-3 rather than the 1e-4 of the timing benches: this bench judges logic levels and an
* average current, and the looser tolerance takes 2.3 times fewer time points. The edges set the
* steps; the 1 ns maximum only spans the quiet parts of a cycle.
tran 100p 1011n 0 1n

* power window: rising edges 61 to 68, reads and writes alternating
let supply = v(vdd)[length(v(vdd)) - 1]
meas tran core_current avg i(vcore) from=615n to=695n
let active_mw = -core_current * supply * 1e3
echo "active_mw = $&active_mw"

* calibrated codes, just before the first access
meas tran trim0_v find v(trim0) at=364n
meas tran trim1_v find v(trim1) at=364n
meas tran trim2_v find v(trim2) at=364n
meas tran trim3_v find v(trim3) at=364n
meas tran trim4_v find v(trim4) at=364n
let code0 = (trim0_v + 2*trim1_v + 4*trim2_v + 8*trim3_v + 16*trim4_v) / supply
echo "code0 = $&code0"
meas tran trim5_v find v(trim5) at=364n
meas tran trim6_v find v(trim6) at=364n
meas tran trim7_v find v(trim7) at=364n
meas tran trim8_v find v(trim8) at=364n
meas tran trim9_v find v(trim9) at=364n
let code1 = (trim5_v + 2*trim6_v + 4*trim7_v + 8*trim8_v + 16*trim9_v) / supply
echo "code1 = $&code1"
meas tran trim10_v find v(trim10) at=364n
meas tran trim11_v find v(trim11) at=364n
meas tran trim12_v find v(trim12) at=364n
meas tran trim13_v find v(trim13) at=364n
meas tran trim14_v find v(trim14) at=364n
let code2 = (trim10_v + 2*trim11_v + 4*trim12_v + 8*trim13_v + 16*trim14_v) / supply
echo "code2 = $&code2"
meas tran trim15_v find v(trim15) at=364n
meas tran trim16_v find v(trim16) at=364n
meas tran trim17_v find v(trim17) at=364n
meas tran trim18_v find v(trim18) at=364n
meas tran trim19_v find v(trim19) at=364n
let code3 = (trim15_v + 2*trim16_v + 4*trim17_v + 8*trim18_v + 16*trim19_v) / supply
echo "code3 = $&code3"
meas tran trim20_v find v(trim20) at=364n
meas tran trim21_v find v(trim21) at=364n
meas tran trim22_v find v(trim22) at=364n
meas tran trim23_v find v(trim23) at=364n
meas tran trim24_v find v(trim24) at=364n
let code4 = (trim20_v + 2*trim21_v + 4*trim22_v + 8*trim23_v + 16*trim24_v) / supply
echo "code4 = $&code4"
meas tran trim25_v find v(trim25) at=364n
meas tran trim26_v find v(trim26) at=364n
meas tran trim27_v find v(trim27) at=364n
meas tran trim28_v find v(trim28) at=364n
meas tran trim29_v find v(trim29) at=364n
let code5 = (trim25_v + 2*trim26_v + 4*trim27_v + 8*trim28_v + 16*trim29_v) / supply
echo "code5 = $&code5"
meas tran trim30_v find v(trim30) at=364n
meas tran trim31_v find v(trim31) at=364n
meas tran trim32_v find v(trim32) at=364n
meas tran trim33_v find v(trim33) at=364n
meas tran trim34_v find v(trim34) at=364n
let code6 = (trim30_v + 2*trim31_v + 4*trim32_v + 8*trim33_v + 16*trim34_v) / supply
echo "code6 = $&code6"
meas tran trim35_v find v(trim35) at=364n
meas tran trim36_v find v(trim36) at=364n
meas tran trim37_v find v(trim37) at=364n
meas tran trim38_v find v(trim38) at=364n
meas tran trim39_v find v(trim39) at=364n
let code7 = (trim35_v + 2*trim36_v + 4*trim37_v + 8*trim38_v + 16*trim39_v) / supply
echo "code7 = $&code7"

set wr_singlescale
set wr_vecnames
wrdata macro_waves.txt v(vdd) v(ready) v(ce) v(we) v(xcore.wl3) v(xcore.sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(xcore.bl0) v(xcore.blb0) v(xcore.bl1) v(xcore.blb1) v(xcore.bl2) v(xcore.blb2) v(xcore.bl3) v(xcore.blb3) v(xcore.bl4) v(xcore.blb4) v(xcore.bl5) v(xcore.blb5) v(xcore.bl6) v(xcore.blb6) v(xcore.bl7) v(xcore.blb7)
.endc
