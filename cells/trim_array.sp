* 5-bit binary-weighted trim capacitance on the latch output nodes
.subckt trim_array outp outn trim0 trim1 trim2 trim3 trim4 vdd vss

* trim bit complements
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static after calibration, small load on the trim buffer
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinvp1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinvp2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinvp3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xinvp4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.4u l=0.13u

* bit 0, 1 unit
* Every bit repeats the same unit switch, so its RC and junctions scale exactly with its caps.
xswp0_0 outp trim0 top0 vdd sg13_lv_pmos w=0.15u l=0.5u $ long unit switch, its RC holds the ff step under 3 mV
xswn0_0 outn trimb0 top0 vdd sg13_lv_pmos w=0.15u l=0.5u $ on when the bit is set, so a larger code loads outn
xc0_0 top0 vss cap_cmim w=1.145u l=1.145u $ smallest legal cmim square (MIM.a, MIM.f)

* bit 1, 2 units
xswp1_0 outp trim1 top1 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp1_1 outp trim1 top1 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn1_0 outn trimb1 top1 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn1_1 outn trimb1 top1 vdd sg13_lv_pmos w=0.15u l=0.5u
xc1_0 top1 vss cap_cmim w=1.145u l=1.145u
xc1_1 top1 vss cap_cmim w=1.145u l=1.145u

* bit 2, 4 units
xswp2_0 outp trim2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp2_1 outp trim2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp2_2 outp trim2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp2_3 outp trim2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn2_0 outn trimb2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn2_1 outn trimb2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn2_2 outn trimb2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn2_3 outn trimb2 top2 vdd sg13_lv_pmos w=0.15u l=0.5u
xc2_0 top2 vss cap_cmim w=1.145u l=1.145u
xc2_1 top2 vss cap_cmim w=1.145u l=1.145u
xc2_2 top2 vss cap_cmim w=1.145u l=1.145u
xc2_3 top2 vss cap_cmim w=1.145u l=1.145u

* bit 3, 8 units
xswp3_0 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_1 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_2 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_3 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_4 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_5 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_6 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp3_7 outp trim3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_0 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_1 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_2 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_3 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_4 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_5 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_6 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn3_7 outn trimb3 top3 vdd sg13_lv_pmos w=0.15u l=0.5u
xc3_0 top3 vss cap_cmim w=1.145u l=1.145u
xc3_1 top3 vss cap_cmim w=1.145u l=1.145u
xc3_2 top3 vss cap_cmim w=1.145u l=1.145u
xc3_3 top3 vss cap_cmim w=1.145u l=1.145u
xc3_4 top3 vss cap_cmim w=1.145u l=1.145u
xc3_5 top3 vss cap_cmim w=1.145u l=1.145u
xc3_6 top3 vss cap_cmim w=1.145u l=1.145u
xc3_7 top3 vss cap_cmim w=1.145u l=1.145u

* bit 4, 16 units
xswp4_0 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_1 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_2 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_3 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_4 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_5 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_6 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_7 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_8 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_9 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_10 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_11 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_12 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_13 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_14 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswp4_15 outp trim4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_0 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_1 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_2 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_3 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_4 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_5 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_6 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_7 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_8 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_9 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_10 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_11 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_12 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_13 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_14 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xswn4_15 outn trimb4 top4 vdd sg13_lv_pmos w=0.15u l=0.5u
xc4_0 top4 vss cap_cmim w=1.145u l=1.145u
xc4_1 top4 vss cap_cmim w=1.145u l=1.145u
xc4_2 top4 vss cap_cmim w=1.145u l=1.145u
xc4_3 top4 vss cap_cmim w=1.145u l=1.145u
xc4_4 top4 vss cap_cmim w=1.145u l=1.145u
xc4_5 top4 vss cap_cmim w=1.145u l=1.145u
xc4_6 top4 vss cap_cmim w=1.145u l=1.145u
xc4_7 top4 vss cap_cmim w=1.145u l=1.145u
xc4_8 top4 vss cap_cmim w=1.145u l=1.145u
xc4_9 top4 vss cap_cmim w=1.145u l=1.145u
xc4_10 top4 vss cap_cmim w=1.145u l=1.145u
xc4_11 top4 vss cap_cmim w=1.145u l=1.145u
xc4_12 top4 vss cap_cmim w=1.145u l=1.145u
xc4_13 top4 vss cap_cmim w=1.145u l=1.145u
xc4_14 top4 vss cap_cmim w=1.145u l=1.145u
xc4_15 top4 vss cap_cmim w=1.145u l=1.145u

* wire load
cw0 top0 vss 0.4f
cw1 top1 vss 0.8f
cw2 top2 vss 1.6f
cw3 top3 vss 3.2f
cw4 top4 vss 6.4f
cwp outp vss 8f
cwn outn vss 8f
.ends trim_array
