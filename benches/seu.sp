* MEISA strike bench: 50 fC strikes on one column's cells in hold and in the read window
.include lib/one_column.sp
.include lib/strike.sp

* supplies, ramped up so the operating point starts from 0 V
vcore vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* accesses, changing on falling edges
* edges 2 to 4 write word 0 with 1, word 1 with 0 and word 2 with 1. Each later edge reads the
* struck word, and a word that a strike on vl or vr may have flipped is written again after it.
vrst_n rst_n_source 0 pwl(0 0 20n 0 20.05n {vdd})
vce ce_source 0 pwl(0 0 20n 0 20.05n {vdd} 260n {vdd} 260.05n 0)
vwe we_source 0 pwl(0 0 20n 0 20.05n {vdd} 50n {vdd} 50.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd} 150n {vdd} 150.05n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0)
vaddr0 addr0_source 0 pwl(0 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0 70n 0 70.05n {vdd} 90n {vdd} 90.05n 0 130n 0 130.05n {vdd} 230n {vdd} 230.05n 0)
vaddr1 addr1_source 0 pwl(0 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 250n 0 250.05n {vdd} 260n {vdd} 260.05n 0)
vdin din_source 0 pwl(0 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0)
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

* strikes in hold, 1 ns before the rising edge that reads the struck word
* word 0 holds 1 (q 1, qn 0, vl 0, vr 1), word 1 holds 0
xhit_q0 xone.xcolumn.xslice.xcell0.q 0 strike charge=50f t0=44n
xhit_qn0 vdd xone.xcolumn.xslice.xcell0.qn strike charge=50f t0=54n
xhit_q1 vdd xone.xcolumn.xslice.xcell1.q strike charge=50f t0=64n
xhit_qn1 xone.xcolumn.xslice.xcell1.qn 0 strike charge=50f t0=74n
xhit_vl0 vdd xone.xcolumn.xslice.xcell0.vl strike charge=50f t0=84n
xhit_vr0 xone.xcolumn.xslice.xcell0.vr 0 strike charge=50f t0=104n
xhit_vl1 xone.xcolumn.xslice.xcell1.vl 0 strike charge=50f t0=124n
xhit_vr1 vdd xone.xcolumn.xslice.xcell1.vr strike charge=50f t0=144n

* strikes on qn of word 1 while its wordline is up, early, middle and late in the high phase
xhit_read1 xone.xcolumn.xslice.xcell1.qn 0 strike charge=50f t0=176.3n
xhit_read2 xone.xcolumn.xslice.xcell1.qn 0 strike charge=50f t0=197.5n
xhit_read3 xone.xcolumn.xslice.xcell1.qn 0 strike charge=50f t0=218.5n

* strike on q of word 2 (holds 1, not selected) while word 0 is read
xhit_droop xone.xcolumn.xcell2.q 0 strike charge=50f t0=236.3n

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(dout) v(xone.bl) v(xone.blb) v(xone.xcolumn.xslice.xcell0.q) v(xone.xcolumn.xslice.xcell1.q) v(xone.xcolumn.xcell2.q)

.control
tran 10p 265n 0 50p
let half = v(vdd)[length(v(vdd)) - 1] / 2

* a strike counts when the read at e + 4 ns and q at e + 9 ns both hold the word, where e is the
* edge of the read after it
let recovered = 0
let inner_recovered = 0
let window_recovered = 0
meas tran out_0 find v(dout) at=59n
meas tran q_0 find v(xone.xcolumn.xslice.xcell0.q) at=64n
if (out_0 gt half) & (q_0 gt half)
let recovered = recovered + 1
end
meas tran out_1 find v(dout) at=69n
meas tran q_1 find v(xone.xcolumn.xslice.xcell0.q) at=74n
if (out_1 gt half) & (q_1 gt half)
let recovered = recovered + 1
end
meas tran out_2 find v(dout) at=79n
meas tran q_2 find v(xone.xcolumn.xslice.xcell1.q) at=84n
if (out_2 lt half) & (q_2 lt half)
let recovered = recovered + 1
end
meas tran out_3 find v(dout) at=89n
meas tran q_3 find v(xone.xcolumn.xslice.xcell1.q) at=94n
if (out_3 lt half) & (q_3 lt half)
let recovered = recovered + 1
end
meas tran out_4 find v(dout) at=99n
meas tran q_4 find v(xone.xcolumn.xslice.xcell0.q) at=104n
if (out_4 gt half) & (q_4 gt half)
let inner_recovered = inner_recovered + 1
end
meas tran out_5 find v(dout) at=119n
meas tran q_5 find v(xone.xcolumn.xslice.xcell0.q) at=124n
if (out_5 gt half) & (q_5 gt half)
let inner_recovered = inner_recovered + 1
end
meas tran out_6 find v(dout) at=139n
meas tran q_6 find v(xone.xcolumn.xslice.xcell1.q) at=144n
if (out_6 lt half) & (q_6 lt half)
let inner_recovered = inner_recovered + 1
end
meas tran out_7 find v(dout) at=159n
meas tran q_7 find v(xone.xcolumn.xslice.xcell1.q) at=164n
if (out_7 lt half) & (q_7 lt half)
let inner_recovered = inner_recovered + 1
end
meas tran out_8 find v(dout) at=189n
meas tran q_8 find v(xone.xcolumn.xslice.xcell1.q) at=194n
if (out_8 lt half) & (q_8 lt half)
let window_recovered = window_recovered + 1
end
meas tran out_9 find v(dout) at=209n
meas tran q_9 find v(xone.xcolumn.xslice.xcell1.q) at=214n
if (out_9 lt half) & (q_9 lt half)
let window_recovered = window_recovered + 1
end
meas tran out_10 find v(dout) at=229n
meas tran q_10 find v(xone.xcolumn.xslice.xcell1.q) at=234n
if (out_10 lt half) & (q_10 lt half)
let window_recovered = window_recovered + 1
end

* the reads in progress when the three strikes on word 1 landed, 4 ns after their edges
let window_read_ok = 0
meas tran out_window1 find v(dout) at=179n
meas tran out_window2 find v(dout) at=199n
meas tran out_window3 find v(dout) at=219n
if out_window1 lt half
let window_read_ok = window_read_ok + 1
end
if out_window2 lt half
let window_read_ok = window_read_ok + 1
end
if out_window3 lt half
let window_read_ok = window_read_ok + 1
end

* bitline droop from the struck cell that is not selected, against the next read of the same word,
* both taken before precharge returns
meas tran bl_lowest min v(xone.bl) from=235n to=239.5n
meas tran bl_normal min v(xone.bl) from=245n to=249.5n
let droop_mv = (bl_normal - bl_lowest) * 1e3
meas tran droop_read find v(dout) at=239n
meas tran word0_after find v(dout) at=249n
meas tran word2_after find v(dout) at=259n
let droop_read_ok = droop_read gt half
let after_droop_ok = (word0_after gt half) & (word2_after gt half)

echo "recovered = $&recovered"
echo "inner_recovered = $&inner_recovered"
echo "window_recovered = $&window_recovered"
echo "window_read_ok = $&window_read_ok"
echo "droop_mv = $&droop_mv"
echo "droop_read_ok = $&droop_read_ok"
echo "after_droop_ok = $&after_droop_ok"
.endc
