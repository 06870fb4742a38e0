* Bitline precharge, equalize and write driver for one column
.subckt precharge_write bl blb pre_n wr_en din vdd vss

* precharge and equalize
xp_bl bl pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ restores 40 fF from 0 V to within 10 mV in under 1 ns at ss, inside the low phase
xp_blb blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ same as bl side
xp_eq bl pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u $ half the precharge, only has to cancel the small residue

* data inversion
xp_din din_n din vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn_din din_n din vss vss sg13_lv_nmos w=0.4u l=0.13u

* write driver
* Two NMOS in series on each side, wr_en on top. din is settled a full
* register delay before wr_en, so the lower device is already on and the
* wr_en edge reaches the bitline with no gate in between.
xn_wbl bl wr_en mid_bl vss sg13_lv_nmos w=3u l=0.13u $ at 2 um a write at ff on the extracted slice lost to bl sagging through the cell first
xn_dbl mid_bl din_n vss vss sg13_lv_nmos w=3u l=0.13u $ matches the wr_en device
xn_wblb blb wr_en mid_blb vss sg13_lv_nmos w=3u l=0.13u $ same as bl side
xn_dblb mid_blb din vss vss sg13_lv_nmos w=3u l=0.13u $ same as bl side
.ends precharge_write
