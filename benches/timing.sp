* MEISA timing bench: writes in both directions, back-to-back rows and reads on one column
.include lib/one_column.sp

* supplies
* The operating point fails with this many latches at ss, -40 C, so the run starts from 0 V with
* the two test words set (uic) and settles in the idle first cycle.
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* stimulus, changing on falling edges
* edge 0 idle, edge 1 writes 1 over the 0 of word 3, edge 2 writes 0 over the 1 of word 2, edge 3
* reads word 7, edge 4 word 2 and edge 5 word 3. Edges 3 and 4 change both predecoders, so a row
* made of the new low and the old high predecoder line would show.
vrst_n rst_n_source 0 pwl(0 0 2n 0 2.05n {vdd})
vce ce_source 0 pwl(0 0 10n 0 10.05n {vdd})
vwe we_source 0 pwl(0 0 10n 0 10.05n {vdd} 30n {vdd} 30.05n 0)
vaddr0 addr0_source 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 50n 0 50.05n {vdd})
vaddr1 addr1_source 0 pwl(0 0 10n 0 10.05n {vdd})
vaddr2 addr2_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0)
vdin din_source 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0)
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we we_source vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xdrive_addr2 addr2 addr2_source vdd_bench 0 sg13g2_buf_1
xdrive_addr3 addr3 0 vdd_bench 0 sg13g2_buf_1
xdrive_din din din_source vdd_bench 0 sg13g2_buf_1

* calibration done, trim at mid code 16
xdrive_ready ready vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_cal cal 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 vdd_bench vdd_bench 0 sg13g2_buf_1

xone clk rst_n ce we addr0 addr1 addr2 addr3 din ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout din_clk vdd 0 one_column
xdata din_clk rst_n vdd 0 data_registers
cdout dout 0 10f

* words 2 and 7 hold 1, the others 0
* The drawn slice comes extracted, which names its cells' nodes xcell0_q and so on.
.ic v(xone.xcolumn.xslice.xcell0_q)=0 v(xone.xcolumn.xslice.xcell0_qn)={vdd} v(xone.xcolumn.xslice.xcell0_vl)={vdd} v(xone.xcolumn.xslice.xcell0_vr)=0
+ v(xone.xcolumn.xslice.xcell1_q)=0 v(xone.xcolumn.xslice.xcell1_qn)={vdd} v(xone.xcolumn.xslice.xcell1_vl)={vdd} v(xone.xcolumn.xslice.xcell1_vr)=0
+ v(xone.xcolumn.xcell2.q)={vdd} v(xone.xcolumn.xcell2.qn)=0 v(xone.xcolumn.xcell2.vl)=0 v(xone.xcolumn.xcell2.vr)={vdd}
+ v(xone.xcolumn.xcell3.q)=0 v(xone.xcolumn.xcell3.qn)={vdd} v(xone.xcolumn.xcell3.vl)={vdd} v(xone.xcolumn.xcell3.vr)=0
+ v(xone.xcolumn.xcell4.q)=0 v(xone.xcolumn.xcell4.qn)={vdd} v(xone.xcolumn.xcell4.vl)={vdd} v(xone.xcolumn.xcell4.vr)=0
+ v(xone.xcolumn.xcell5.q)=0 v(xone.xcolumn.xcell5.qn)={vdd} v(xone.xcolumn.xcell5.vl)={vdd} v(xone.xcolumn.xcell5.vr)=0
+ v(xone.xcolumn.xcell6.q)=0 v(xone.xcolumn.xcell6.qn)={vdd} v(xone.xcolumn.xcell6.vl)={vdd} v(xone.xcolumn.xcell6.vr)=0
+ v(xone.xcolumn.xcell7.q)={vdd} v(xone.xcolumn.xcell7.qn)=0 v(xone.xcolumn.xcell7.vl)=0 v(xone.xcolumn.xcell7.vr)={vdd}
+ v(xone.xcolumn.xcell8.q)=0 v(xone.xcolumn.xcell8.qn)={vdd} v(xone.xcolumn.xcell8.vl)={vdd} v(xone.xcolumn.xcell8.vr)=0
+ v(xone.xcolumn.xcell9.q)=0 v(xone.xcolumn.xcell9.qn)={vdd} v(xone.xcolumn.xcell9.vl)={vdd} v(xone.xcolumn.xcell9.vr)=0
+ v(xone.xcolumn.xcell10.q)=0 v(xone.xcolumn.xcell10.qn)={vdd} v(xone.xcolumn.xcell10.vl)={vdd} v(xone.xcolumn.xcell10.vr)=0
+ v(xone.xcolumn.xcell11.q)=0 v(xone.xcolumn.xcell11.qn)={vdd} v(xone.xcolumn.xcell11.vl)={vdd} v(xone.xcolumn.xcell11.vr)=0
+ v(xone.xcolumn.xcell12.q)=0 v(xone.xcolumn.xcell12.qn)={vdd} v(xone.xcolumn.xcell12.vl)={vdd} v(xone.xcolumn.xcell12.vr)=0
+ v(xone.xcolumn.xcell13.q)=0 v(xone.xcolumn.xcell13.qn)={vdd} v(xone.xcolumn.xcell13.vl)={vdd} v(xone.xcolumn.xcell13.vr)=0
+ v(xone.xcolumn.xcell14.q)=0 v(xone.xcolumn.xcell14.qn)={vdd} v(xone.xcolumn.xcell14.vl)={vdd} v(xone.xcolumn.xcell14.vr)=0
+ v(xone.xcolumn.xcell15.q)=0 v(xone.xcolumn.xcell15.qn)={vdd} v(xone.xcolumn.xcell15.vl)={vdd} v(xone.xcolumn.xcell15.vr)=0

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(dout) v(xone.bl) v(xone.blb) v(xone.sae)
+ v(xone.wl0) v(xone.wl1) v(xone.wl2) v(xone.wl3) v(xone.wl4) v(xone.wl5) v(xone.wl6) v(xone.wl7)
+ v(xone.wl8) v(xone.wl9) v(xone.wl10) v(xone.wl11) v(xone.wl12) v(xone.wl13) v(xone.wl14) v(xone.wl15)
+ v(xone.xcolumn.xcell3.q) v(xone.xcolumn.xcell3.qn) v(xone.xcolumn.xcell3.vl) v(xone.xcolumn.xcell3.vr)
+ v(xone.xcolumn.xcell2.q) v(xone.xcolumn.xcell2.qn) v(xone.xcolumn.xcell2.vl) v(xone.xcolumn.xcell2.vr)

.control
tran 10p 60n 0 50p uic
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let blb_level = supply - 0.05

* 1 over 0 into word 3 at edge 1: wordline rise to the last node within 10% of its new rail
meas tran wl_write1 when v(xone.wl3)=$&half rise=1 td=14n
meas tran q_write1 when v(xone.xcolumn.xcell3.q)=$&high rise=1 td=14n
meas tran qn_write1 when v(xone.xcolumn.xcell3.qn)=$&low fall=1 td=14n
meas tran vl_write1 when v(xone.xcolumn.xcell3.vl)=$&low fall=1 td=14n
meas tran vr_write1 when v(xone.xcolumn.xcell3.vr)=$&high rise=1 td=14n
let write1_ns = (max(max(q_write1, qn_write1), max(vl_write1, vr_write1)) - wl_write1) * 1e9

* 0 over 1 into word 2 at edge 2
meas tran wl_write0 when v(xone.wl2)=$&half rise=1 td=24n
meas tran q_write0 when v(xone.xcolumn.xcell2.q)=$&low fall=1 td=24n
meas tran qn_write0 when v(xone.xcolumn.xcell2.qn)=$&high rise=1 td=24n
meas tran vl_write0 when v(xone.xcolumn.xcell2.vl)=$&high rise=1 td=24n
meas tran vr_write0 when v(xone.xcolumn.xcell2.vr)=$&low fall=1 td=24n
let write0_ns = (max(max(q_write0, qn_write0), max(vl_write0, vr_write0)) - wl_write0) * 1e9
let write_ns = max(write1_ns, write0_ns)

* highest wordline other than the accessed one in the high phase of edges 2 to 5
compose access_word values 2 7 2 3
let previous_wl_v = 0
let k = 0
while k < 4
  let from = 25e-9 + k * 10e-9
  let to = from + 5e-9
  let row = 0
  while row < 16
    if row ne access_word[k]
      let slot = 16 * k + row
      set name = "$&slot"
      set word = "$&row"
      meas tran other_wl_{$name} max v(xone.wl{$word}) from=$&from to=$&to
      let previous_wl_v = max(previous_wl_v, other_wl_{$name})
    end
    let row = row + 1
  end
  let k = k + 1
end

* reads at edges 4 (word 2, dout falls) and 5 (word 3, dout rises)
meas tran clock_read0 when v(clk)=$&half rise=1 td=44n
meas tran wl_read0 when v(xone.wl2)=$&half rise=1 td=44n
meas tran sae_read0 when v(xone.sae)=$&half rise=1 td=44n
meas tran out_read0 when v(dout)=$&half fall=1 td=45n
meas tran bl_read0 find v(xone.bl) at=$&sae_read0
meas tran blb_read0 find v(xone.blb) at=$&sae_read0
meas tran clock_read1 when v(clk)=$&half rise=1 td=54n
meas tran wl_read1 when v(xone.wl3)=$&half rise=1 td=54n
meas tran sae_read1 when v(xone.sae)=$&half rise=1 td=54n
meas tran out_read1 when v(dout)=$&half rise=1 td=55n
meas tran bl_read1 find v(xone.bl) at=$&sae_read1
meas tran blb_read1 find v(xone.blb) at=$&sae_read1
meas tran blb_split when v(xone.blb)=$&blb_level fall=1 td=54n

* each segment at the worse of the two reads
let access_ns = max(out_read0 - clock_read0, out_read1 - clock_read1) * 1e9
let clock_to_wl_ns = max(wl_read0 - clock_read0, wl_read1 - clock_read1) * 1e9
let wl_to_sae_ns = max(sae_read0 - wl_read0, sae_read1 - wl_read1) * 1e9
let sae_to_out_ns = max(out_read0 - sae_read0, out_read1 - sae_read1) * 1e9
let split_at_sae_mv = min(blb_read0 - bl_read0, bl_read1 - blb_read1) * 1e3
let read_ns = (blb_split - wl_read1) * 1e9

echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "write_ns = $&write_ns"
echo "previous_wl_v = $&previous_wl_v"
echo "clock_to_wl_ns = $&clock_to_wl_ns"
echo "wl_to_sae_ns = $&wl_to_sae_ns"
echo "sae_to_out_ns = $&sae_to_out_ns"
echo "access_ns = $&access_ns"
echo "split_at_sae_mv = $&split_at_sae_mv"
echo "read_ns = $&read_ns"
.endc
