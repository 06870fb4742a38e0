* Known waveforms for the precharge bench: two writes of the test cell, a read, three restores
vdd vdd 0 1.2
vwl wl 0 pwl(0 0 {t_wl0-50p} 0 {t_wl0+50p} 1.2 5.5n 1.2 5.6n 0 {t_wl1-50p} 0 {t_wl1+50p} 1.2 15.5n 1.2 15.6n 0)
vpre pre_n 0 pwl(0 0 1n 0 1.1n 1.2 {t_pre0-50p} 1.2 {t_pre0+50p} 0 11n 0 11.1n 1.2 {t_pre1-50p} 1.2 {t_pre1+50p} 0 21n 0 21.1n 1.2 {t_pre2-50p} 1.2 {t_pre2+50p} 0)
vbl bl 0 pwl(0 1.2 1.5n 1.2 1.6n 0 {t_bl-500p} 0 {t_bl-90p} 1.1 {t_bl+10p} 1.2)
vblb blb 0 pwl(0 1.2 11.5n 1.2 11.6n 0 {t_blb-500p} 0 {t_blb-90p} 1.1 {t_blb+10p} 1.2 21.5n 1.2 21.6n 0.2 {t_read-500p} 0.2 {t_read-90p} 1.1 {t_read+10p} 1.2)
xcell0 cell_nodes

* Falling nodes reach 10% of 1.2 V, rising ones 90%, exactly at the given time.
.subckt cell_nodes
vq q 0 pwl(0 1.2 {t_q0-90p} 1.2 {t_q0+10p} 0 {t_q1-90p} 0 {t_q1+10p} 1.2)
vqn qn 0 pwl(0 0 {t_qn0-90p} 0 {t_qn0+10p} 1.2 {t_qn1-90p} 1.2 {t_qn1+10p} 0)
vvl vl 0 pwl(0 0 {t_vl0-90p} 0 {t_vl0+10p} 1.2 {t_vl1-90p} 1.2 {t_vl1+10p} 0)
vvr vr 0 pwl(0 1.2 {t_vr0-90p} 1.2 {t_vr0+10p} 0 {t_vr1-90p} 0 {t_vr1+10p} 1.2)
.ends cell_nodes
