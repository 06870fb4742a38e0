* Known waveforms for the timing bench: two writes, three reads and two stray wordline bumps
vdd vdd 0 1.2
vclock clk 0 pulse(0 1.2 4.95n 100p 100p 4.9n 10n)

* wordlines cross 0.6 V at the given time; bump_w3 and bump_w6 peak at 26 and 46 ns
vwl0 xone.wl0 0 0
vwl1 xone.wl1 0 0
vwl2 xone.wl2 0 pwl(0 0 {t_wl_w0-50p} 0 {t_wl_w0+50p} 1.2 29.5n 1.2 29.6n 0 {45n+d_wl0-50p} 0 {45n+d_wl0+50p} 1.2 49.5n 1.2 49.6n 0)
vwl3 xone.wl3 0 pwl(0 0 {t_wl_w1-50p} 0 {t_wl_w1+50p} 1.2 19.5n 1.2 19.6n 0 25.9n 0 26n {bump_w3} 26.1n 0 {55n+d_wl1-50p} 0 {55n+d_wl1+50p} 1.2 59.5n 1.2 59.6n 0)
vwl4 xone.wl4 0 0
vwl5 xone.wl5 0 0
vwl6 xone.wl6 0 pwl(0 0 45.9n 0 46n {bump_w6} 46.1n 0)
vwl7 xone.wl7 0 pwl(0 0 {35.8n-50p} 0 {35.8n+50p} 1.2 39.5n 1.2 39.6n 0)
vwl8 xone.wl8 0 0
vwl9 xone.wl9 0 0
vwl10 xone.wl10 0 0
vwl11 xone.wl11 0 0
vwl12 xone.wl12 0 0
vwl13 xone.wl13 0 0
vwl14 xone.wl14 0 0
vwl15 xone.wl15 0 0

* sae and dout of the reads of edges 4 and 5, dout crossing 0.6 V at the given delay
vsae xone.sae 0 pwl(0 0 {45n+d_sae0-50p} 0 {45n+d_sae0+50p} 1.2 49.5n 1.2 49.6n 0 {55n+d_sae1-50p} 0 {55n+d_sae1+50p} 1.2 59.5n 1.2 59.6n 0)
vdout dout 0 pwl(0 1.2 {45n+d_out0-50p} 1.2 {45n+d_out0+50p} 0 {55n+d_out1-50p} 0 {55n+d_out1+50p} 1.2)

* bitlines: the low one of each read sits at its level around sae; blb of the last read falls
* 50 mV at t_split
vbl xone.bl 0 pwl(0 1.2 {45n+d_wl0} 1.2 {45n+d_sae0-100p} {level0} {45n+d_sae0+100p} {level0} 50n 1.2)
vblb xone.blb 0 pwl(0 1.2 {t_split-50p} 1.2 {t_split+50p} 1.1 {55n+d_sae1-100p} {level1} {55n+d_sae1+100p} {level1} 60n 1.2)

* cells: rising nodes reach 90% and falling ones 10% of 1.2 V at the given time
vq1 xone.xcolumn.xcell3.q 0 pwl(0 0 {t_q_w1-90p} 0 {t_q_w1+10p} 1.2)
vqn1 xone.xcolumn.xcell3.qn 0 pwl(0 1.2 {t_qn_w1-90p} 1.2 {t_qn_w1+10p} 0)
vvl1 xone.xcolumn.xcell3.vl 0 pwl(0 1.2 {t_vl_w1-90p} 1.2 {t_vl_w1+10p} 0)
vvr1 xone.xcolumn.xcell3.vr 0 pwl(0 0 {t_vr_w1-90p} 0 {t_vr_w1+10p} 1.2)
vq0 xone.xcolumn.xcell2.q 0 pwl(0 1.2 {t_q_w0-90p} 1.2 {t_q_w0+10p} 0)
vqn0 xone.xcolumn.xcell2.qn 0 pwl(0 0 {t_qn_w0-90p} 0 {t_qn_w0+10p} 1.2)
vvl0 xone.xcolumn.xcell2.vl 0 pwl(0 0 {t_vl_w0-90p} 0 {t_vl_w0+10p} 1.2)
vvr0 xone.xcolumn.xcell2.vr 0 pwl(0 1.2 {t_vr_w0-90p} 1.2 {t_vr_w0+10p} 0)
