* Strike study of one warh12t cell: in hold, and during a read
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/warh12t.sp
.include lib/strike.sp
.temp 27
.param vdd=1.2
.options method=gear reltol=1e-4

* One cell on its own bitline pair
.subckt rig pre_n wl vdd
xpbl bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u
* bitline load
cbl bl 0 40f
cblb blb 0 40f
xcell bl blb wl vdd 0 warh12t
.ends rig

vdd vdd 0 {vdd}

* Hold: precharge on, wordline held low by its driver
vhold hold_in 0 {vdd}
xwlhold wl_hold hold_in vdd 0 sg13g2_inv_2
cwlhold wl_hold 0 25f

* Read: precharge off at 1 ns, wordline up from 1.2 ns to 5.2 ns, precharge back at 5.5 ns.
* The split is taken at 2 ns, where sae would fire.
vpre pre_in 0 pulse(0 {vdd} 1n 50p 50p 4.45n 20n)
xpre pre_n pre_in vdd 0 sg13g2_buf_2
vwl wl_in 0 pulse(0 {vdd} 1.2n 50p 50p 3.95n 20n)
xwlread wl_read wl_in vdd 0 sg13g2_buf_4
cwlread wl_read 0 25f

* Hold strikes at 1 ns on each storage node, both stored values
xq0 0 wl_hold vdd rig
xhit_q0 vdd xq0.xcell.q strike charge=50f t0=1n
xqn0 0 wl_hold vdd rig
xhit_qn0 xqn0.xcell.qn 0 strike charge=50f t0=1n
xvl0 0 wl_hold vdd rig
xhit_vl0 xvl0.xcell.vl 0 strike charge=50f t0=1n
xvr0 0 wl_hold vdd rig
xhit_vr0 vdd xvr0.xcell.vr strike charge=50f t0=1n
xq1 0 wl_hold vdd rig
xhit_q1 xq1.xcell.q 0 strike charge=50f t0=1n
xqn1 0 wl_hold vdd rig
xhit_qn1 vdd xqn1.xcell.qn strike charge=50f t0=1n
xvl1 0 wl_hold vdd rig
xhit_vl1 vdd xvl1.xcell.vl strike charge=50f t0=1n
xvr1 0 wl_hold vdd rig
xhit_vr1 xvr1.xcell.vr 0 strike charge=50f t0=1n

* Read strikes on the node that holds 1 beside a floating bitline
xread_qn0_1p3 pre_n wl_read vdd rig
xhit_read_qn0_1p3 xread_qn0_1p3.xcell.qn 0 strike charge=50f t0=1.3n
xread_qn0_1p6 pre_n wl_read vdd rig
xhit_read_qn0_1p6 xread_qn0_1p6.xcell.qn 0 strike charge=50f t0=1.6n
xread_qn0_1p9 pre_n wl_read vdd rig
xhit_read_qn0_1p9 xread_qn0_1p9.xcell.qn 0 strike charge=50f t0=1.9n
xread_qn0_3p0 pre_n wl_read vdd rig
xhit_read_qn0_3p0 xread_qn0_3p0.xcell.qn 0 strike charge=50f t0=3.0n
xread_qn0_5p0 pre_n wl_read vdd rig
xhit_read_qn0_5p0 xread_qn0_5p0.xcell.qn 0 strike charge=50f t0=5.0n
xread_q1_1p3 pre_n wl_read vdd rig
xhit_read_q1_1p3 xread_q1_1p3.xcell.q 0 strike charge=50f t0=1.3n
xread_q1_1p6 pre_n wl_read vdd rig
xhit_read_q1_1p6 xread_q1_1p6.xcell.q 0 strike charge=50f t0=1.6n
xread_q1_1p9 pre_n wl_read vdd rig
xhit_read_q1_1p9 xread_q1_1p9.xcell.q 0 strike charge=50f t0=1.9n
xread_q1_3p0 pre_n wl_read vdd rig
xhit_read_q1_3p0 xread_q1_3p0.xcell.q 0 strike charge=50f t0=3.0n
xread_q1_5p0 pre_n wl_read vdd rig
xhit_read_q1_5p0 xread_q1_5p0.xcell.q 0 strike charge=50f t0=5.0n

.ic v(xq0.xcell.q)=0 v(xq0.xcell.qn)={vdd} v(xq0.xcell.vl)={vdd} v(xq0.xcell.vr)=0
+ v(xqn0.xcell.q)=0 v(xqn0.xcell.qn)={vdd} v(xqn0.xcell.vl)={vdd} v(xqn0.xcell.vr)=0
+ v(xvl0.xcell.q)=0 v(xvl0.xcell.qn)={vdd} v(xvl0.xcell.vl)={vdd} v(xvl0.xcell.vr)=0
+ v(xvr0.xcell.q)=0 v(xvr0.xcell.qn)={vdd} v(xvr0.xcell.vl)={vdd} v(xvr0.xcell.vr)=0
+ v(xq1.xcell.q)={vdd} v(xq1.xcell.qn)=0 v(xq1.xcell.vl)=0 v(xq1.xcell.vr)={vdd}
+ v(xqn1.xcell.q)={vdd} v(xqn1.xcell.qn)=0 v(xqn1.xcell.vl)=0 v(xqn1.xcell.vr)={vdd}
+ v(xvl1.xcell.q)={vdd} v(xvl1.xcell.qn)=0 v(xvl1.xcell.vl)=0 v(xvl1.xcell.vr)={vdd}
+ v(xvr1.xcell.q)={vdd} v(xvr1.xcell.qn)=0 v(xvr1.xcell.vl)=0 v(xvr1.xcell.vr)={vdd}
+ v(xread_qn0_1p3.xcell.q)=0 v(xread_qn0_1p3.xcell.qn)={vdd} v(xread_qn0_1p3.xcell.vl)={vdd} v(xread_qn0_1p3.xcell.vr)=0
+ v(xread_qn0_1p6.xcell.q)=0 v(xread_qn0_1p6.xcell.qn)={vdd} v(xread_qn0_1p6.xcell.vl)={vdd} v(xread_qn0_1p6.xcell.vr)=0
+ v(xread_qn0_1p9.xcell.q)=0 v(xread_qn0_1p9.xcell.qn)={vdd} v(xread_qn0_1p9.xcell.vl)={vdd} v(xread_qn0_1p9.xcell.vr)=0
+ v(xread_qn0_3p0.xcell.q)=0 v(xread_qn0_3p0.xcell.qn)={vdd} v(xread_qn0_3p0.xcell.vl)={vdd} v(xread_qn0_3p0.xcell.vr)=0
+ v(xread_qn0_5p0.xcell.q)=0 v(xread_qn0_5p0.xcell.qn)={vdd} v(xread_qn0_5p0.xcell.vl)={vdd} v(xread_qn0_5p0.xcell.vr)=0
+ v(xread_q1_1p3.xcell.q)={vdd} v(xread_q1_1p3.xcell.qn)=0 v(xread_q1_1p3.xcell.vl)=0 v(xread_q1_1p3.xcell.vr)={vdd}
+ v(xread_q1_1p6.xcell.q)={vdd} v(xread_q1_1p6.xcell.qn)=0 v(xread_q1_1p6.xcell.vl)=0 v(xread_q1_1p6.xcell.vr)={vdd}
+ v(xread_q1_1p9.xcell.q)={vdd} v(xread_q1_1p9.xcell.qn)=0 v(xread_q1_1p9.xcell.vl)=0 v(xread_q1_1p9.xcell.vr)={vdd}
+ v(xread_q1_3p0.xcell.q)={vdd} v(xread_q1_3p0.xcell.qn)=0 v(xread_q1_3p0.xcell.vl)=0 v(xread_q1_3p0.xcell.vr)={vdd}
+ v(xread_q1_5p0.xcell.q)={vdd} v(xread_q1_5p0.xcell.qn)=0 v(xread_q1_5p0.xcell.vl)=0 v(xread_q1_5p0.xcell.vr)={vdd}

.tran 2p 12n 0 5p

.control
save v(vdd) v(xq0.xcell.q) v(xq0.xcell.qn) v(xqn0.xcell.q) v(xqn0.xcell.qn) v(xvl0.xcell.q) v(xvl0.xcell.qn) v(xvr0.xcell.q) v(xvr0.xcell.qn) v(xq1.xcell.q) v(xq1.xcell.qn) v(xqn1.xcell.q) v(xqn1.xcell.qn) v(xvl1.xcell.q) v(xvl1.xcell.qn) v(xvr1.xcell.q) v(xvr1.xcell.qn) v(xread_qn0_1p3.xcell.q) v(xread_qn0_1p3.xcell.qn) v(xread_qn0_1p6.xcell.q) v(xread_qn0_1p6.xcell.qn) v(xread_qn0_1p9.xcell.q) v(xread_qn0_1p9.xcell.qn) v(xread_qn0_3p0.xcell.q) v(xread_qn0_3p0.xcell.qn) v(xread_qn0_5p0.xcell.q) v(xread_qn0_5p0.xcell.qn) v(xread_q1_1p3.xcell.q) v(xread_q1_1p3.xcell.qn) v(xread_q1_1p6.xcell.q) v(xread_q1_1p6.xcell.qn) v(xread_q1_1p9.xcell.q) v(xread_q1_1p9.xcell.qn) v(xread_q1_3p0.xcell.q) v(xread_q1_3p0.xcell.qn) v(xread_q1_5p0.xcell.q) v(xread_q1_5p0.xcell.qn) v(xread_qn0_1p3.bl) v(xread_qn0_1p3.blb) v(xread_qn0_1p6.bl) v(xread_qn0_1p6.blb) v(xread_qn0_1p9.bl) v(xread_qn0_1p9.blb) v(xread_qn0_3p0.bl) v(xread_qn0_3p0.blb) v(xread_qn0_5p0.bl) v(xread_qn0_5p0.blb) v(xread_q1_1p3.bl) v(xread_q1_1p3.blb) v(xread_q1_1p6.bl) v(xread_q1_1p6.blb) v(xread_q1_1p9.bl) v(xread_q1_1p9.blb) v(xread_q1_3p0.bl) v(xread_q1_3p0.blb) v(xread_q1_5p0.bl) v(xread_q1_5p0.blb)
run
let half = v(vdd)[0] / 2

* 1 when the cell ends in its stored state at full level, 0 when it flipped or hangs between
meas tran endq_q0 find v(xq0.xcell.q) at=11.5n
meas tran endqn_q0 find v(xq0.xcell.qn) at=11.5n
let kept_q0 = -(endq_q0 - endqn_q0) gt 1.6 * half
print kept_q0
meas tran endq_qn0 find v(xqn0.xcell.q) at=11.5n
meas tran endqn_qn0 find v(xqn0.xcell.qn) at=11.5n
let kept_qn0 = -(endq_qn0 - endqn_qn0) gt 1.6 * half
print kept_qn0
meas tran endq_vl0 find v(xvl0.xcell.q) at=11.5n
meas tran endqn_vl0 find v(xvl0.xcell.qn) at=11.5n
let kept_vl0 = -(endq_vl0 - endqn_vl0) gt 1.6 * half
print kept_vl0
meas tran endq_vr0 find v(xvr0.xcell.q) at=11.5n
meas tran endqn_vr0 find v(xvr0.xcell.qn) at=11.5n
let kept_vr0 = -(endq_vr0 - endqn_vr0) gt 1.6 * half
print kept_vr0
meas tran endq_q1 find v(xq1.xcell.q) at=11.5n
meas tran endqn_q1 find v(xq1.xcell.qn) at=11.5n
let kept_q1 = (endq_q1 - endqn_q1) gt 1.6 * half
print kept_q1
meas tran endq_qn1 find v(xqn1.xcell.q) at=11.5n
meas tran endqn_qn1 find v(xqn1.xcell.qn) at=11.5n
let kept_qn1 = (endq_qn1 - endqn_qn1) gt 1.6 * half
print kept_qn1
meas tran endq_vl1 find v(xvl1.xcell.q) at=11.5n
meas tran endqn_vl1 find v(xvl1.xcell.qn) at=11.5n
let kept_vl1 = (endq_vl1 - endqn_vl1) gt 1.6 * half
print kept_vl1
meas tran endq_vr1 find v(xvr1.xcell.q) at=11.5n
meas tran endqn_vr1 find v(xvr1.xcell.qn) at=11.5n
let kept_vr1 = (endq_vr1 - endqn_vr1) gt 1.6 * half
print kept_vr1
meas tran endq_read_qn0_1p3 find v(xread_qn0_1p3.xcell.q) at=11.5n
meas tran endqn_read_qn0_1p3 find v(xread_qn0_1p3.xcell.qn) at=11.5n
let kept_read_qn0_1p3 = -(endq_read_qn0_1p3 - endqn_read_qn0_1p3) gt 1.6 * half
print kept_read_qn0_1p3
meas tran endq_read_qn0_1p6 find v(xread_qn0_1p6.xcell.q) at=11.5n
meas tran endqn_read_qn0_1p6 find v(xread_qn0_1p6.xcell.qn) at=11.5n
let kept_read_qn0_1p6 = -(endq_read_qn0_1p6 - endqn_read_qn0_1p6) gt 1.6 * half
print kept_read_qn0_1p6
meas tran endq_read_qn0_1p9 find v(xread_qn0_1p9.xcell.q) at=11.5n
meas tran endqn_read_qn0_1p9 find v(xread_qn0_1p9.xcell.qn) at=11.5n
let kept_read_qn0_1p9 = -(endq_read_qn0_1p9 - endqn_read_qn0_1p9) gt 1.6 * half
print kept_read_qn0_1p9
meas tran endq_read_qn0_3p0 find v(xread_qn0_3p0.xcell.q) at=11.5n
meas tran endqn_read_qn0_3p0 find v(xread_qn0_3p0.xcell.qn) at=11.5n
let kept_read_qn0_3p0 = -(endq_read_qn0_3p0 - endqn_read_qn0_3p0) gt 1.6 * half
print kept_read_qn0_3p0
meas tran endq_read_qn0_5p0 find v(xread_qn0_5p0.xcell.q) at=11.5n
meas tran endqn_read_qn0_5p0 find v(xread_qn0_5p0.xcell.qn) at=11.5n
let kept_read_qn0_5p0 = -(endq_read_qn0_5p0 - endqn_read_qn0_5p0) gt 1.6 * half
print kept_read_qn0_5p0
meas tran endq_read_q1_1p3 find v(xread_q1_1p3.xcell.q) at=11.5n
meas tran endqn_read_q1_1p3 find v(xread_q1_1p3.xcell.qn) at=11.5n
let kept_read_q1_1p3 = (endq_read_q1_1p3 - endqn_read_q1_1p3) gt 1.6 * half
print kept_read_q1_1p3
meas tran endq_read_q1_1p6 find v(xread_q1_1p6.xcell.q) at=11.5n
meas tran endqn_read_q1_1p6 find v(xread_q1_1p6.xcell.qn) at=11.5n
let kept_read_q1_1p6 = (endq_read_q1_1p6 - endqn_read_q1_1p6) gt 1.6 * half
print kept_read_q1_1p6
meas tran endq_read_q1_1p9 find v(xread_q1_1p9.xcell.q) at=11.5n
meas tran endqn_read_q1_1p9 find v(xread_q1_1p9.xcell.qn) at=11.5n
let kept_read_q1_1p9 = (endq_read_q1_1p9 - endqn_read_q1_1p9) gt 1.6 * half
print kept_read_q1_1p9
meas tran endq_read_q1_3p0 find v(xread_q1_3p0.xcell.q) at=11.5n
meas tran endqn_read_q1_3p0 find v(xread_q1_3p0.xcell.qn) at=11.5n
let kept_read_q1_3p0 = (endq_read_q1_3p0 - endqn_read_q1_3p0) gt 1.6 * half
print kept_read_q1_3p0
meas tran endq_read_q1_5p0 find v(xread_q1_5p0.xcell.q) at=11.5n
meas tran endqn_read_q1_5p0 find v(xread_q1_5p0.xcell.qn) at=11.5n
let kept_read_q1_5p0 = (endq_read_q1_5p0 - endqn_read_q1_5p0) gt 1.6 * half
print kept_read_q1_5p0

* Droop of the bitline that the read leaves high, and the split at 2 ns (positive when the read is right)
meas tran low_read_qn0_1p3 min v(xread_qn0_1p3.blb) from=1.2n to=5.2n
let droop_read_qn0_1p3_mv = (2 * half - low_read_qn0_1p3) * 1000
print droop_read_qn0_1p3_mv
meas tran high_at_sae_read_qn0_1p3 find v(xread_qn0_1p3.blb) at=2n
meas tran low_at_sae_read_qn0_1p3 find v(xread_qn0_1p3.bl) at=2n
let split_read_qn0_1p3_mv = (high_at_sae_read_qn0_1p3 - low_at_sae_read_qn0_1p3) * 1000
print split_read_qn0_1p3_mv
meas tran low_read_qn0_1p6 min v(xread_qn0_1p6.blb) from=1.2n to=5.2n
let droop_read_qn0_1p6_mv = (2 * half - low_read_qn0_1p6) * 1000
print droop_read_qn0_1p6_mv
meas tran high_at_sae_read_qn0_1p6 find v(xread_qn0_1p6.blb) at=2n
meas tran low_at_sae_read_qn0_1p6 find v(xread_qn0_1p6.bl) at=2n
let split_read_qn0_1p6_mv = (high_at_sae_read_qn0_1p6 - low_at_sae_read_qn0_1p6) * 1000
print split_read_qn0_1p6_mv
meas tran low_read_qn0_1p9 min v(xread_qn0_1p9.blb) from=1.2n to=5.2n
let droop_read_qn0_1p9_mv = (2 * half - low_read_qn0_1p9) * 1000
print droop_read_qn0_1p9_mv
meas tran high_at_sae_read_qn0_1p9 find v(xread_qn0_1p9.blb) at=2n
meas tran low_at_sae_read_qn0_1p9 find v(xread_qn0_1p9.bl) at=2n
let split_read_qn0_1p9_mv = (high_at_sae_read_qn0_1p9 - low_at_sae_read_qn0_1p9) * 1000
print split_read_qn0_1p9_mv
meas tran low_read_qn0_3p0 min v(xread_qn0_3p0.blb) from=1.2n to=5.2n
let droop_read_qn0_3p0_mv = (2 * half - low_read_qn0_3p0) * 1000
print droop_read_qn0_3p0_mv
meas tran high_at_sae_read_qn0_3p0 find v(xread_qn0_3p0.blb) at=2n
meas tran low_at_sae_read_qn0_3p0 find v(xread_qn0_3p0.bl) at=2n
let split_read_qn0_3p0_mv = (high_at_sae_read_qn0_3p0 - low_at_sae_read_qn0_3p0) * 1000
print split_read_qn0_3p0_mv
meas tran low_read_qn0_5p0 min v(xread_qn0_5p0.blb) from=1.2n to=5.2n
let droop_read_qn0_5p0_mv = (2 * half - low_read_qn0_5p0) * 1000
print droop_read_qn0_5p0_mv
meas tran high_at_sae_read_qn0_5p0 find v(xread_qn0_5p0.blb) at=2n
meas tran low_at_sae_read_qn0_5p0 find v(xread_qn0_5p0.bl) at=2n
let split_read_qn0_5p0_mv = (high_at_sae_read_qn0_5p0 - low_at_sae_read_qn0_5p0) * 1000
print split_read_qn0_5p0_mv
meas tran low_read_q1_1p3 min v(xread_q1_1p3.bl) from=1.2n to=5.2n
let droop_read_q1_1p3_mv = (2 * half - low_read_q1_1p3) * 1000
print droop_read_q1_1p3_mv
meas tran high_at_sae_read_q1_1p3 find v(xread_q1_1p3.bl) at=2n
meas tran low_at_sae_read_q1_1p3 find v(xread_q1_1p3.blb) at=2n
let split_read_q1_1p3_mv = (high_at_sae_read_q1_1p3 - low_at_sae_read_q1_1p3) * 1000
print split_read_q1_1p3_mv
meas tran low_read_q1_1p6 min v(xread_q1_1p6.bl) from=1.2n to=5.2n
let droop_read_q1_1p6_mv = (2 * half - low_read_q1_1p6) * 1000
print droop_read_q1_1p6_mv
meas tran high_at_sae_read_q1_1p6 find v(xread_q1_1p6.bl) at=2n
meas tran low_at_sae_read_q1_1p6 find v(xread_q1_1p6.blb) at=2n
let split_read_q1_1p6_mv = (high_at_sae_read_q1_1p6 - low_at_sae_read_q1_1p6) * 1000
print split_read_q1_1p6_mv
meas tran low_read_q1_1p9 min v(xread_q1_1p9.bl) from=1.2n to=5.2n
let droop_read_q1_1p9_mv = (2 * half - low_read_q1_1p9) * 1000
print droop_read_q1_1p9_mv
meas tran high_at_sae_read_q1_1p9 find v(xread_q1_1p9.bl) at=2n
meas tran low_at_sae_read_q1_1p9 find v(xread_q1_1p9.blb) at=2n
let split_read_q1_1p9_mv = (high_at_sae_read_q1_1p9 - low_at_sae_read_q1_1p9) * 1000
print split_read_q1_1p9_mv
meas tran low_read_q1_3p0 min v(xread_q1_3p0.bl) from=1.2n to=5.2n
let droop_read_q1_3p0_mv = (2 * half - low_read_q1_3p0) * 1000
print droop_read_q1_3p0_mv
meas tran high_at_sae_read_q1_3p0 find v(xread_q1_3p0.bl) at=2n
meas tran low_at_sae_read_q1_3p0 find v(xread_q1_3p0.blb) at=2n
let split_read_q1_3p0_mv = (high_at_sae_read_q1_3p0 - low_at_sae_read_q1_3p0) * 1000
print split_read_q1_3p0_mv
meas tran low_read_q1_5p0 min v(xread_q1_5p0.bl) from=1.2n to=5.2n
let droop_read_q1_5p0_mv = (2 * half - low_read_q1_5p0) * 1000
print droop_read_q1_5p0_mv
meas tran high_at_sae_read_q1_5p0 find v(xread_q1_5p0.bl) at=2n
meas tran low_at_sae_read_q1_5p0 find v(xread_q1_5p0.blb) at=2n
let split_read_q1_5p0_mv = (high_at_sae_read_q1_5p0 - low_at_sae_read_q1_5p0) * 1000
print split_read_q1_5p0_mv
.endc
.end
