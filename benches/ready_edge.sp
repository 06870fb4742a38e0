* MEISA ready-edge bench: a write sampled on the edge that raises ready must never start
.include lib/one_column.sp

* supplies, ramped up so the operating point starts from 0 V
vcore vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* edge 2 writes word 0 with 1 and edge 3 reads it. A warm reset from 40 to 42 ns drops ready and
* raises cal, as the controller does. Edges 4 and 5 sample a write of 0 to word 0 while ready is
* low; ready rises and cal falls 0.3 ns after edge 5, one controller clock to output later, so
* edge 5 is the edge that raises ready. Edge 6 reads word 0, which must still hold 1.
vrst_n rst_n_source 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 42n 0 42.05n {vdd})
vce ce_source 0 pwl(0 0 20n 0 20.05n {vdd} 70n {vdd} 70.05n 0)
vwe we_source 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0)
vdin din_source 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0)
vready ready_source 0 pwl(0 0 20.3n 0 20.35n {vdd} 40n {vdd} 40.05n 0 55.3n 0 55.35n {vdd})
vcal cal_source 0 pwl(0 {vdd} 20.3n {vdd} 20.35n 0 40n 0 40.05n {vdd} 55.3n {vdd} 55.35n 0)
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we we_source vdd_bench 0 sg13g2_buf_1
xdrive_din din din_source vdd_bench 0 sg13g2_buf_1
xdrive_ready ready ready_source vdd_bench 0 sg13g2_buf_1
xdrive_cal cal cal_source vdd_bench 0 sg13g2_buf_1

* trim at mid code 16
xdrive_trim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 vdd_bench vdd_bench 0 sg13g2_buf_1

* address 0 throughout
xone clk rst_n ce we 0 0 0 0 din ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout vdd 0 one_column
cdout dout 0 10f

.options method=gear reltol=1e-4
.save v(vdd) v(dout) v(xone.wl0) v(xone.xcolumn.xslice.xcell0.q) v(xone.xcolumn.xslice.xcell0.qn)

.control
tran 10p 72n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2

* the write of edge 2, read back at edge 3
meas tran first_read_v find v(dout) at=44n

* wordline 0 through both edges that sample a write before ready
meas tran edge_wl_v max v(xone.wl0) from=45n to=65n

* the word after those edges, as stored and as read at edge 6
meas tran q_v find v(xone.xcolumn.xslice.xcell0.q) at=64n
meas tran qn_v find v(xone.xcolumn.xslice.xcell0.qn) at=64n
meas tran last_read_v find v(dout) at=71n

* 1 when the first write took and the word kept its 1 through the edge that raised ready
let written = (first_read_v gt half)
let kept = written * (q_v - qn_v gt half) * (last_read_v gt half)
echo "written = $&written"
echo "kept = $&kept"
echo "edge_wl_v = $&edge_wl_v"
.endc
