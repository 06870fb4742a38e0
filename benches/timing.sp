* MEISA timing bench: write, back-to-back write and reads on one column with its periphery
.include lib/one_column.sp

* supplies, ramped up so the operating point starts from 0 V
vcore vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* stimulus, changing on falling edges
* edge 2 write word 3 with 0, edge 3 write word 2 with 1, edge 4 write word 3 with 1,
* edge 5 write word 2 with 0, edge 6 read word 3, edge 7 read word 2, edge 8 read word 3
vrst_n rst_n_source 0 pwl(0 0 20n 0 20.05n {vdd})
vce ce_source 0 pwl(0 0 20n 0 20.05n {vdd} 90n {vdd} 90.05n 0)
vwe we_source 0 pwl(0 0 20n 0 20.05n {vdd} 60n {vdd} 60.05n 0)
vaddr0 addr0_source 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd})
vaddr1 addr1_source 0 pwl(0 0 20n 0 20.05n {vdd})
vdin din_source 0 pwl(0 0 30n 0 30.05n {vdd} 50n {vdd} 50.05n 0)
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we we_source vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xdrive_din din din_source vdd_bench 0 sg13g2_buf_1

* calibration done, trim at mid code 16
xdrive_ready ready vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_cal cal 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 vdd_bench vdd_bench 0 sg13g2_buf_1

xone clk rst_n ce we addr0 addr1 0 0 din ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout vdd 0 one_column
cdout dout 0 10f

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(dout) v(xone.wl2) v(xone.wl3) v(xone.bl) v(xone.blb) v(xone.sae) v(xone.xcolumn.xcell3.q) v(xone.xcolumn.xcell3.qn) v(xone.xcolumn.xcell3.vl) v(xone.xcolumn.xcell3.vr)

.control
tran 10p 100n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let blb_level = supply - 0.05

* write of word 3 with 1: wordline rise to the last inner node within 10% of its rail
meas tran wl_write when v(xone.wl3)=$&half rise=1 td=44n
meas tran q_write when v(xone.xcolumn.xcell3.q)=$&high rise=1 td=44n
meas tran qn_write when v(xone.xcolumn.xcell3.qn)=$&low fall=1 td=44n
meas tran vl_write when v(xone.xcolumn.xcell3.vl)=$&low fall=1 td=44n
meas tran vr_write when v(xone.xcolumn.xcell3.vr)=$&high rise=1 td=44n
let write_ns = (max(max(q_write, qn_write), max(vl_write, vr_write)) - wl_write) * 1e9

* previous wordline in back-to-back accesses
meas tran previous_w3_v max v(xone.wl3) from=55n to=60n
meas tran previous_w2_v max v(xone.wl2) from=65n to=70n
let previous_wl_v = max(previous_w3_v, previous_w2_v)

* read of word 2 (0) after word 3 (1), and of word 3 after word 2
meas tran clock_fall_read when v(clk)=$&half rise=1 td=74n
meas tran out_fall when v(dout)=$&half fall=1 td=75n
meas tran clock_rise_read when v(clk)=$&half rise=1 td=84n
meas tran out_rise when v(dout)=$&half rise=1 td=85n
let access_ns = max(out_fall - clock_fall_read, out_rise - clock_rise_read) * 1e9

* read time and the parts of the access
meas tran wl_read when v(xone.wl3)=$&half rise=1 td=84n
meas tran blb_read when v(xone.blb)=$&blb_level fall=1 td=84n
meas tran sae_read when v(xone.sae)=$&half rise=1 td=84n
meas tran bl_at_sae find v(xone.bl) at=$&sae_read
meas tran blb_at_sae find v(xone.blb) at=$&sae_read
let read_ns = (blb_read - wl_read) * 1e9
let clock_to_wl_ns = (wl_read - clock_rise_read) * 1e9
let split_at_sae_mv = (bl_at_sae - blb_at_sae) * 1e3
let sae_to_out_ns = (out_rise - sae_read) * 1e9

echo "write_ns = $&write_ns"
echo "previous_wl_v = $&previous_wl_v"
echo "access_ns = $&access_ns"
echo "read_ns = $&read_ns"
echo "clock_to_wl_ns = $&clock_to_wl_ns"
echo "split_at_sae_mv = $&split_at_sae_mv"
echo "sae_to_out_ns = $&sae_to_out_ns"
.endc
