* 5-bit binary-weighted cap_cmim trim on the integrating nodes
.subckt trim_array dn dp trim0 trim1 trim2 trim3 trim4 sae vdd vss

* switch gate drivers
* Each bit has its own pair of inverters. The gate lines run from the drivers beside the
* output latch down to the switch row, so they are mostly wire; the trims must settle
* within the 0.6 ns between the flip-flops' edge and sae.
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=4u l=0.13u $ the gate lines settle well before sae after the trim flip-flop switches
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp0 trimd0 trimb0 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn0 trimd0 trimb0 vss vss sg13_lv_nmos w=2u l=0.13u
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp1 trimd1 trimb1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn1 trimd1 trimb1 vss vss sg13_lv_nmos w=2u l=0.13u
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp2 trimd2 trimb2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn2 trimd2 trimb2 vss vss sg13_lv_nmos w=2u l=0.13u
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp3 trimd3 trimb3 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn3 trimd3 trimb3 vss vss sg13_lv_nmos w=2u l=0.13u
xinvp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=2u l=0.13u
xdrvp4 trimd4 trimb4 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdrvn4 trimd4 trimb4 vss vss sg13_lv_nmos w=2u l=0.13u

* switches
* Bit k puts its 2^k units on dn when it is set and on dp when it is clear, so code k leaves
* (2k - 31) units of imbalance and a larger code favours blb. A switch carries part of its
* bit's weight in its own channel and junctions, so both scale with the bit from 0.15 um.
xswn0 dn trimb0 top0 vdd sg13_lv_pmos w=0.15u l=0.13u $ PMOS, since dn and dp start at vdd and the decision forms while they are high
xswp0 dp trimd0 top0 vdd sg13_lv_pmos w=0.15u l=0.13u
xswn1 dn trimb1 top1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp1 dp trimd1 top1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn2 dn trimb2 top2 vdd sg13_lv_pmos w=0.6u l=0.13u
xswp2 dp trimd2 top2 vdd sg13_lv_pmos w=0.6u l=0.13u
xswn3 dn trimb3 top3 vdd sg13_lv_pmos w=1.2u l=0.13u
xswp3 dp trimd3 top3 vdd sg13_lv_pmos w=1.2u l=0.13u
xswn4 dn trimb4 top4 vdd sg13_lv_pmos w=2.4u l=0.13u
xswp4 dp trimd4 top4 vdd sg13_lv_pmos w=2.4u l=0.13u

* units
* Every unit is the kit's smallest legal cap_cmim, its top plate on the shared node mid,
* which the divider units take to vss. The two sides always hold 31 units between them, so
* a side that falls draws charge through its units scaled by 10 / 41, and a code step moves
* about 1 fF. One unit a side without the divider stepped over 5.8 mV at ff.
xcb0_0 mid top0 cap_cmim w=1.145u l=1.145u
xcb1_0 mid top1 cap_cmim w=1.145u l=1.145u
xcb1_1 mid top1 cap_cmim w=1.145u l=1.145u
xcb2_0 mid top2 cap_cmim w=1.145u l=1.145u
xcb2_1 mid top2 cap_cmim w=1.145u l=1.145u
xcb2_2 mid top2 cap_cmim w=1.145u l=1.145u
xcb2_3 mid top2 cap_cmim w=1.145u l=1.145u
xcb3_0 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_1 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_2 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_3 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_4 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_5 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_6 mid top3 cap_cmim w=1.145u l=1.145u
xcb3_7 mid top3 cap_cmim w=1.145u l=1.145u
xcb4_0 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_1 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_2 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_3 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_4 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_5 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_6 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_7 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_8 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_9 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_10 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_11 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_12 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_13 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_14 mid top4 cap_cmim w=1.145u l=1.145u
xcb4_15 mid top4 cap_cmim w=1.145u l=1.145u

* divider units
xcm0 mid vss cap_cmim w=1.145u l=1.145u
xcm1 mid vss cap_cmim w=1.145u l=1.145u
xcm2 mid vss cap_cmim w=1.145u l=1.145u
xcm3 mid vss cap_cmim w=1.145u l=1.145u
xcm4 mid vss cap_cmim w=1.145u l=1.145u
xcm5 mid vss cap_cmim w=1.145u l=1.145u
xcm6 mid vss cap_cmim w=1.145u l=1.145u
xcm7 mid vss cap_cmim w=1.145u l=1.145u
xcm8 mid vss cap_cmim w=1.145u l=1.145u
xcm9 mid vss cap_cmim w=1.145u l=1.145u

* middle node precharge
xrst mid sae vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ holds mid at vdd with dn and dp while sae is low, about 100 fF back within 1 ns at ss
.ends trim_array
