* MEISA strike bench: 50 fC strikes on one column in hold and between the wordline's rise and sae
.include lib/one_column.sp
.include lib/strike.sp

* supplies
* The operating point fails with this many latches at ss, -40 C, so the run starts from 0 V with
* every word set (uic) and the registers in reset.
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 100 MHz clock, rising edge k at 5 ns + k * 10 ns
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4

* reads, one on every edge from 0 to 29, the address changing on the falling edge before it
* edge   0  1  2-9              10  11-22                        23  24  25  26  27  28  29
* word   1  0  1 0 5 4 1 0 5 4  1   10 11 12 13 0 1 4 5 6 7 8 9  14  0   3   0   15  1   2
* Edge 0 is a clean read that times the others. Edges 2 to 9 take the window strikes and edge 10
* separates them from the read-backs. A read-back of a word struck on vl or vr never comes just
* before a judged read, because such a cell may read wrong, so word 2, struck on vl at 12.5 ns,
* is read back last.
vrst_n rst_n_source 0 pwl(0 0 2n 0 2.05n {vdd})
vce ce_source 0 {vdd}
vwe we_source 0 0
vaddr0 addr0_source 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 20n 0 20.05n {vdd} 30n {vdd} 30.05n 0 40n 0 40.05n {vdd} 50n {vdd} 50.05n 0 60n 0 60.05n {vdd} 70n {vdd} 70.05n 0 80n 0 80.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0 120n 0 120.05n {vdd} 130n {vdd} 130.05n 0 140n 0 140.05n {vdd} 150n {vdd} 150.05n 0 160n 0 160.05n {vdd} 170n {vdd} 170.05n 0 180n 0 180.05n {vdd} 190n {vdd} 190.05n 0 200n 0 200.05n {vdd} 210n {vdd} 210.05n 0 220n 0 220.05n {vdd} 230n {vdd} 230.05n 0 250n 0 250.05n {vdd} 260n {vdd} 260.05n 0 270n 0 270.05n {vdd} 290n {vdd} 290.05n 0)
vaddr1 addr1_source 0 pwl(0 0 110n 0 110.05n {vdd} 130n {vdd} 130.05n 0 190n 0 190.05n {vdd} 210n {vdd} 210.05n 0 230n 0 230.05n {vdd} 240n {vdd} 240.05n 0 250n 0 250.05n {vdd} 260n {vdd} 260.05n 0 270n 0 270.05n {vdd} 280n {vdd} 280.05n 0 290n 0 290.05n {vdd})
vaddr2 addr2_source 0 pwl(0 0 40n 0 40.05n {vdd} 60n {vdd} 60.05n 0 80n 0 80.05n {vdd} 100n {vdd} 100.05n 0 130n 0 130.05n {vdd} 150n {vdd} 150.05n 0 170n 0 170.05n {vdd} 210n {vdd} 210.05n 0 230n 0 230.05n {vdd} 240n {vdd} 240.05n 0 270n 0 270.05n {vdd} 280n {vdd} 280.05n 0)
vaddr3 addr3_source 0 pwl(0 0 110n 0 110.05n {vdd} 150n {vdd} 150.05n 0 210n 0 210.05n {vdd} 240n {vdd} 240.05n 0 270n 0 270.05n {vdd} 280n {vdd} 280.05n 0)
xdrive_rst_n rst_n rst_n_source vdd_bench 0 sg13g2_buf_1
xdrive_ce ce ce_source vdd_bench 0 sg13g2_buf_1
xdrive_we we we_source vdd_bench 0 sg13g2_buf_1
xdrive_addr0 addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xdrive_addr1 addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xdrive_addr2 addr2 addr2_source vdd_bench 0 sg13g2_buf_1
xdrive_addr3 addr3 addr3_source vdd_bench 0 sg13g2_buf_1
xdrive_din din 0 vdd_bench 0 sg13g2_buf_1

* calibration done, trim at mid code 16
xdrive_ready ready vdd_bench vdd_bench 0 sg13g2_buf_1
xdrive_cal cal 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 vdd_bench vdd_bench 0 sg13g2_buf_1

* The other seven data registers stay out: their gated clock never runs in this read-only sequence.
xone clk rst_n ce we addr0 addr1 addr2 addr3 din ready cal trim0 trim1 trim2 trim3 trim4 sa_out dout din_clk vdd 0 one_column
cdout dout 0 10f

* stored words: even words hold 1 (q 1, qn 0, vl 0, vr 1), odd words hold 0
* The drawn slice comes extracted, which names its cells' nodes xcell0_q and so on.
.ic v(xone.xcolumn.xslice.xcell0_q)={vdd} v(xone.xcolumn.xslice.xcell0_qn)=0 v(xone.xcolumn.xslice.xcell0_vl)=0 v(xone.xcolumn.xslice.xcell0_vr)={vdd}
+ v(xone.xcolumn.xslice.xcell1_q)=0 v(xone.xcolumn.xslice.xcell1_qn)={vdd} v(xone.xcolumn.xslice.xcell1_vl)={vdd} v(xone.xcolumn.xslice.xcell1_vr)=0
+ v(xone.xcolumn.xcell2.q)={vdd} v(xone.xcolumn.xcell2.qn)=0 v(xone.xcolumn.xcell2.vl)=0 v(xone.xcolumn.xcell2.vr)={vdd}
+ v(xone.xcolumn.xcell3.q)=0 v(xone.xcolumn.xcell3.qn)={vdd} v(xone.xcolumn.xcell3.vl)={vdd} v(xone.xcolumn.xcell3.vr)=0
+ v(xone.xcolumn.xcell4.q)={vdd} v(xone.xcolumn.xcell4.qn)=0 v(xone.xcolumn.xcell4.vl)=0 v(xone.xcolumn.xcell4.vr)={vdd}
+ v(xone.xcolumn.xcell5.q)=0 v(xone.xcolumn.xcell5.qn)={vdd} v(xone.xcolumn.xcell5.vl)={vdd} v(xone.xcolumn.xcell5.vr)=0
+ v(xone.xcolumn.xcell6.q)={vdd} v(xone.xcolumn.xcell6.qn)=0 v(xone.xcolumn.xcell6.vl)=0 v(xone.xcolumn.xcell6.vr)={vdd}
+ v(xone.xcolumn.xcell7.q)=0 v(xone.xcolumn.xcell7.qn)={vdd} v(xone.xcolumn.xcell7.vl)={vdd} v(xone.xcolumn.xcell7.vr)=0
+ v(xone.xcolumn.xcell8.q)={vdd} v(xone.xcolumn.xcell8.qn)=0 v(xone.xcolumn.xcell8.vl)=0 v(xone.xcolumn.xcell8.vr)={vdd}
+ v(xone.xcolumn.xcell9.q)=0 v(xone.xcolumn.xcell9.qn)={vdd} v(xone.xcolumn.xcell9.vl)={vdd} v(xone.xcolumn.xcell9.vr)=0
+ v(xone.xcolumn.xcell10.q)={vdd} v(xone.xcolumn.xcell10.qn)=0 v(xone.xcolumn.xcell10.vl)=0 v(xone.xcolumn.xcell10.vr)={vdd}
+ v(xone.xcolumn.xcell11.q)=0 v(xone.xcolumn.xcell11.qn)={vdd} v(xone.xcolumn.xcell11.vl)={vdd} v(xone.xcolumn.xcell11.vr)=0
+ v(xone.xcolumn.xcell12.q)={vdd} v(xone.xcolumn.xcell12.qn)=0 v(xone.xcolumn.xcell12.vl)=0 v(xone.xcolumn.xcell12.vr)={vdd}
+ v(xone.xcolumn.xcell13.q)=0 v(xone.xcolumn.xcell13.qn)={vdd} v(xone.xcolumn.xcell13.vl)={vdd} v(xone.xcolumn.xcell13.vr)=0
+ v(xone.xcolumn.xcell14.q)={vdd} v(xone.xcolumn.xcell14.qn)=0 v(xone.xcolumn.xcell14.vl)=0 v(xone.xcolumn.xcell14.vr)={vdd}
+ v(xone.xcolumn.xcell15.q)=0 v(xone.xcolumn.xcell15.qn)={vdd} v(xone.xcolumn.xcell15.vl)={vdd} v(xone.xcolumn.xcell15.vr)=0

* strikes in hold, in the low phase of edges 0 to 7, 2.5 ns before the next edge
xhold_vl1 vdd xone.xcolumn.xcell2.vl strike charge=50f t0=12.5n
xhold_q1 xone.xcolumn.xcell10.q 0 strike charge=50f t0=22.5n
xhold_q0 vdd xone.xcolumn.xcell11.q strike charge=50f t0=32.5n
xhold_qn1 vdd xone.xcolumn.xcell12.qn strike charge=50f t0=42.5n
xhold_qn0 xone.xcolumn.xcell13.qn 0 strike charge=50f t0=52.5n
xhold_vl0 xone.xcolumn.xcell3.vl 0 strike charge=50f t0=62.5n
xhold_vr1 xone.xcolumn.xcell14.vr 0 strike charge=50f t0=72.5n
xhold_vr0 vdd xone.xcolumn.xcell15.vr strike charge=50f t0=82.5n

* strikes between the wordline's rise and sae of edges 2 to 9, on the read word and then on a word
* that is not selected. The first run parks them and measures where they go.
.param t_window2=1 t_window3=1 t_window4=1 t_window5=1 t_window6=1 t_window7=1 t_window8=1 t_window9=1
xwindow_q0 vdd xone.xcolumn.xslice.xcell1_q strike charge=50f t0={t_window2}
xwindow_q1 xone.xcolumn.xslice.xcell0_q 0 strike charge=50f t0={t_window3}
xwindow_qn0 xone.xcolumn.xcell5.qn 0 strike charge=50f t0={t_window4}
xwindow_qn1 vdd xone.xcolumn.xcell4.qn strike charge=50f t0={t_window5}
xaside_qn0 xone.xcolumn.xcell7.qn 0 strike charge=50f t0={t_window6}
xaside_q1 xone.xcolumn.xcell6.q 0 strike charge=50f t0={t_window7}
xaside_q0 vdd xone.xcolumn.xcell9.q strike charge=50f t0={t_window8}
xaside_qn1 vdd xone.xcolumn.xcell8.qn strike charge=50f t0={t_window9}

* The strike source forces its own time points (lib/strike.sp), and with them reltol 1e-3 and
* trtol 15 gave the strike outcomes of reltol 1e-4 at a third of the time. reltol 2e-3 moved the
* decoder's edges by up to 100 ps at ss and is not used.
.options method=gear reltol=1e-3 trtol=15 klu
.save v(vdd) v(clk) v(dout) v(xone.sae) v(xone.pre_n) v(xone.bl) v(xone.blb)
+ v(xone.wl0) v(xone.wl1) v(xone.wl2) v(xone.wl3) v(xone.wl4) v(xone.wl5) v(xone.wl6) v(xone.wl7)
+ v(xone.wl8) v(xone.wl9) v(xone.wl10) v(xone.wl11) v(xone.wl12) v(xone.wl13) v(xone.wl14) v(xone.wl15)
+ v(xone.xcolumn.xslice.xcell0_q) v(xone.xcolumn.xslice.xcell0_qn) v(xone.xcolumn.xslice.xcell0_vl) v(xone.xcolumn.xslice.xcell0_vr)
+ v(xone.xcolumn.xslice.xcell1_q) v(xone.xcolumn.xslice.xcell1_qn) v(xone.xcolumn.xslice.xcell1_vl) v(xone.xcolumn.xslice.xcell1_vr)
+ v(xone.xcolumn.xcell2.q) v(xone.xcolumn.xcell2.qn) v(xone.xcolumn.xcell2.vl) v(xone.xcolumn.xcell2.vr)
+ v(xone.xcolumn.xcell3.q) v(xone.xcolumn.xcell3.qn) v(xone.xcolumn.xcell3.vl) v(xone.xcolumn.xcell3.vr)
+ v(xone.xcolumn.xcell4.q) v(xone.xcolumn.xcell4.qn) v(xone.xcolumn.xcell4.vl) v(xone.xcolumn.xcell4.vr)
+ v(xone.xcolumn.xcell5.q) v(xone.xcolumn.xcell5.qn) v(xone.xcolumn.xcell5.vl) v(xone.xcolumn.xcell5.vr)
+ v(xone.xcolumn.xcell6.q) v(xone.xcolumn.xcell6.qn) v(xone.xcolumn.xcell6.vl) v(xone.xcolumn.xcell6.vr)
+ v(xone.xcolumn.xcell7.q) v(xone.xcolumn.xcell7.qn) v(xone.xcolumn.xcell7.vl) v(xone.xcolumn.xcell7.vr)
+ v(xone.xcolumn.xcell8.q) v(xone.xcolumn.xcell8.qn) v(xone.xcolumn.xcell8.vl) v(xone.xcolumn.xcell8.vr)
+ v(xone.xcolumn.xcell9.q) v(xone.xcolumn.xcell9.qn) v(xone.xcolumn.xcell9.vl) v(xone.xcolumn.xcell9.vr)
+ v(xone.xcolumn.xcell10.q) v(xone.xcolumn.xcell10.qn) v(xone.xcolumn.xcell10.vl) v(xone.xcolumn.xcell10.vr)
+ v(xone.xcolumn.xcell11.q) v(xone.xcolumn.xcell11.qn) v(xone.xcolumn.xcell11.vl) v(xone.xcolumn.xcell11.vr)
+ v(xone.xcolumn.xcell12.q) v(xone.xcolumn.xcell12.qn) v(xone.xcolumn.xcell12.vl) v(xone.xcolumn.xcell12.vr)
+ v(xone.xcolumn.xcell13.q) v(xone.xcolumn.xcell13.qn) v(xone.xcolumn.xcell13.vl) v(xone.xcolumn.xcell13.vr)
+ v(xone.xcolumn.xcell14.q) v(xone.xcolumn.xcell14.qn) v(xone.xcolumn.xcell14.vl) v(xone.xcolumn.xcell14.vr)
+ v(xone.xcolumn.xcell15.q) v(xone.xcolumn.xcell15.qn) v(xone.xcolumn.xcell15.vl) v(xone.xcolumn.xcell15.vr)

.control
* reads: word and stored bit of the read on each edge
compose read_word values 1 0 1 0 5 4 1 0 5 4 1 10 11 12 13 0 1 4 5 6 7 8 9 14 0 3 0 15 1 2
compose read_bit values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 0 1

* strikes: struck word, the edge that reads it back, and the kind (0 in hold on q or qn, 1 in hold
* on vl or vr, 2 in a read window)
compose strike_word values 10 11 12 13 2 3 14 15 1 0 5 4 7 6 9 8
compose strike_back values 11 12 13 14 29 25 23 27 16 15 18 17 20 19 22 21
compose strike_kind values 0 0 0 0 1 1 1 1 2 2 2 2 2 2 2 2
compose hold_time values 22.5e-9 32.5e-9 42.5e-9 52.5e-9 12.5e-9 62.5e-9 72.5e-9 82.5e-9
compose window_edge values 2 3 4 5 6 7 8 9
* a clean read of the same word gives the bitlines at sae without a strike
compose window_reference values 16 15 18 17 16 15 18 17
let period = 10e-9
let first_edge = 5e-9
let run_end = 300e-9
let window_fraction = 0.2
let peak_delay = 26e-12

* first run: the clean read of edge 0 times the wordline and sae from the clock edge
tran 10p 9n 0 200p uic
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
meas tran first_clock when v(clk)=$&half rise=1
meas tran first_wl when v(xone.wl1)=$&half rise=1
meas tran first_sae when v(xone.sae)=$&half rise=1
let strike_delay = (first_wl - first_clock) + window_fraction * (first_sae - first_wl)
let k = 2
while k le 9
  let t0 = first_clock + k * period + strike_delay
  set strike_time_$&k = "$&t0"
  let k = k + 1
end
alterparam t_window2 = $strike_time_2
alterparam t_window3 = $strike_time_3
alterparam t_window4 = $strike_time_4
alterparam t_window5 = $strike_time_5
alterparam t_window6 = $strike_time_6
alterparam t_window7 = $strike_time_7
alterparam t_window8 = $strike_time_8
alterparam t_window9 = $strike_time_9
reset

* full run
tran 10p 300n 0 200p uic
compose window_time values $strike_time_2 $strike_time_3 $strike_time_4 $strike_time_5 $strike_time_6 $strike_time_7 $strike_time_8 $strike_time_9
let supply = v(vdd)[length(v(vdd)) - 1]
let half = supply / 2
let margin = 0.8 * supply
let floor = 0.1 * supply

* each read: dout just before the edge and 4 ns after it, the wordline, sae and the bitlines at sae
* A judged read is right and changes dout, so an amplifier that keeps its last output fails.
let reads = length(read_word)
* A measure that fails leaves its entry at -1, which no read or cell passes.
let out_before = -unitvec(reads)
let out_after = -unitvec(reads)
let right = 0 * unitvec(reads)
let judged = 0 * unitvec(reads)
let wl_time = -unitvec(reads)
let sae_time = -unitvec(reads)
let bl_at_sae = -unitvec(reads)
let blb_at_sae = -unitvec(reads)
let k = 0
while k < reads
  set index = "$&k"
  let w = read_word[k]
  set word = "$&w"
  let edge = first_edge + k * period
  let strobe = edge + 4e-9
  meas tran before_{$index} find v(dout) at=$&edge
  meas tran after_{$index} find v(dout) at=$&strobe
  meas tran wl_{$index} when v(xone.wl{$word})=$&half rise=1 td=$&edge
  meas tran sae_{$index} when v(xone.sae)=$&half rise=1 td=$&edge
  let out_before[k] = before_{$index} gt half
  let out_after[k] = after_{$index} gt half
  let right[k] = out_after[k] eq read_bit[k]
  let judged[k] = right[k] and (out_before[k] ne read_bit[k])
  let wl_time[k] = wl_{$index}
  let sae_time[k] = sae_{$index}
  let at_sae = sae_{$index}
  meas tran bl_{$index} find v(xone.bl) at=$&at_sae
  meas tran blb_{$index} find v(xone.blb) at=$&at_sae
  let bl_at_sae[k] = bl_{$index}
  let blb_at_sae[k] = blb_{$index}
  let k = k + 1
end

* a struck cell is kept when q - qn and vr - vl both pass 0.8 vdd with the sign of its bit, 1 ns
* before its read-back and at the end of the run
let strikes = length(strike_word)
let kept = 0 * unitvec(strikes)
let back_ok = 0 * unitvec(strikes)
let checked = unitvec(reads)
let s = 0
while s < strikes
  set index = "$&s"
  let w = strike_word[s]
  let back = strike_back[s]
  let sign = 2 * read_bit[back] - 1
  let check = first_edge + back * period - 1e-9
  if w lt 2
    set cell = "xone.xcolumn.xslice.xcell$&w"
    set joint = "_"
  else
    set cell = "xone.xcolumn.xcell$&w"
    set joint = "."
  end
  meas tran q_back_{$index} find v({$cell}{$joint}q) at=$&check
  meas tran qn_back_{$index} find v({$cell}{$joint}qn) at=$&check
  meas tran vl_back_{$index} find v({$cell}{$joint}vl) at=$&check
  meas tran vr_back_{$index} find v({$cell}{$joint}vr) at=$&check
  meas tran q_end_{$index} find v({$cell}{$joint}q) at=$&run_end
  meas tran qn_end_{$index} find v({$cell}{$joint}qn) at=$&run_end
  meas tran vl_end_{$index} find v({$cell}{$joint}vl) at=$&run_end
  meas tran vr_end_{$index} find v({$cell}{$joint}vr) at=$&run_end
  let at_back = (sign * (q_back_{$index} - qn_back_{$index}) gt margin) and (sign * (vr_back_{$index} - vl_back_{$index}) gt margin)
  let at_end = (sign * (q_end_{$index} - qn_end_{$index}) gt margin) and (sign * (vr_end_{$index} - vl_end_{$index}) gt margin)
  let kept[s] = at_back and at_end
  let back_ok[s] = judged[back]
  if strike_kind[s] eq 1
    let checked[back] = 0
  end
  if strike_kind[s] eq 2
    let edge_index = window_edge[s - 8]
    let checked[edge_index] = 0
  end
  let s = s + 1
end

* hold strikes count when precharge is on and the struck word's wordline is low
let recovered = 0
let inner_recovered = 0
let s = 0
while s < 8
  set index = "$&s"
  let w = strike_word[s]
  set word = "$&w"
  let t0 = hold_time[s]
  let t_end = t0 + 1e-9
  meas tran hold_pre_{$index} max v(xone.pre_n) from=$&t0 to=$&t_end
  meas tran hold_wl_{$index} max v(xone.wl{$word}) from=$&t0 to=$&t_end
  let in_hold = (hold_pre_{$index} lt floor) and (hold_wl_{$index} lt floor)
  let ok = in_hold and kept[s] and back_ok[s]
  if strike_kind[s] eq 0
    let recovered = recovered + ok
  else
    let inner_recovered = inner_recovered + ok
  end
  let state = kept[s]
  let read_back = back_ok[s]
  echo "hold strike on word $&w: in hold $&in_hold, kept $&state, read back $&read_back"
  let s = s + 1
end

* window strikes count when they start after the wordline's rise and peak before sae, the struck
* word is kept and read back, and every later read is right, leaving out the reads with a window
* strike and the read-backs of words struck on vl or vr
let window_kept = 0
let window_reads_ok = 0
let droop_mv = 0
let aside_droop_mv = 0
let s = 8
while s < strikes
  let edge_index = window_edge[s - 8]
  let t0 = window_time[s - 8]
  let after_wl_ps = (t0 - wl_time[edge_index]) * 1e12
  let before_sae_ps = (sae_time[edge_index] - t0) * 1e12
  let landed = (after_wl_ps ge 0) and (before_sae_ps ge peak_delay * 1e12)
  let later_ok = 1
  let k = edge_index + 1
  while k < reads
    if checked[k] eq 1
      let later_ok = later_ok and right[k]
    end
    let k = k + 1
  end
  let ok = landed and kept[s] and back_ok[s] and later_ok
  let window_kept = window_kept + ok
  let window_reads_ok = window_reads_ok + judged[edge_index]

  * droop of the bitline that stays high, at sae, against the clean read of the same word
  let reference = window_reference[s - 8]
  if read_bit[edge_index] eq 1
    let droop = (bl_at_sae[reference] - bl_at_sae[edge_index]) * 1e3
  else
    let droop = (blb_at_sae[reference] - blb_at_sae[edge_index]) * 1e3
  end
  let droop_mv = max(droop_mv, droop)
  if strike_word[s] ne read_word[edge_index]
    let aside_droop_mv = max(aside_droop_mv, droop)
  end
  let w = strike_word[s]
  let state = kept[s]
  let read_back = back_ok[s]
  let in_progress = right[edge_index]
  let changed = judged[edge_index]
  echo "window strike on word $&w in the read of edge $&edge_index: $&after_wl_ps ps after the wordline, $&before_sae_ps ps before sae, landed $&landed, kept $&state, read back $&read_back, later reads $&later_ok, read in progress right $&in_progress and changing dout $&changed, droop at sae $&droop mV"
  let s = s + 1
end

* smallest split at sae over the clean read-backs of edges 11 to 22
let split_at_sae_mv = 10 * supply * 1e3
let k = 11
while k le 22
  let sign = 2 * read_bit[k] - 1
  let split_at_sae_mv = min(split_at_sae_mv, sign * (bl_at_sae[k] - blb_at_sae[k]) * 1e3)
  let k = k + 1
end

echo "recovered = $&recovered"
echo "inner_recovered = $&inner_recovered"
echo "window_kept = $&window_kept"
echo "window_reads_ok = $&window_reads_ok"
echo "droop_mv = $&droop_mv"
echo "aside_droop_mv = $&aside_droop_mv"
echo "split_at_sae_mv = $&split_at_sae_mv"
.endc
