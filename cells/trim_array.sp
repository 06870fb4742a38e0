* 5-bit binary-weighted trim capacitance on the latch output nodes
.subckt trim_array outp outn trim0 trim1 trim2 trim3 trim4 vdd vss

* switch gate drivers
* Each bit has its own pair of inverters. A gate line carries 24 to 31 fF of extracted
* wiring besides its switches' gates, so every bit gets the same stiff driver:
* the trims must settle within the 0.6 ns between the flip-flops' edge and sae, and the
* output swing must not move the gates of the switches that are on.
xinvp0 trimb0 trim0 vdd vdd sg13_lv_pmos w=4u l=0.13u $ the gate lines settle about 0.5 ns after the trim flip-flop switches, at ss and -40 C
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

* trim units
* Bit k repeats one unit 2^k times: a switch to each side in series, their shared
* diffusion the unit's top node and its only load. A unit moves its channel and
* junction charge between outp and outn, about 0.6 fF. Capacitors on shared top nodes
* left the drawn weights far from binary, since each bit's wiring to its capacitor
* did not scale with the bit. The switch's 4.5 kOhm at ss with the unit's 0.6 fF gives
* about 3 ps, far below the output's fall.
xswp0_0 outp trimd0 top0_0 vdd sg13_lv_pmos w=0.3u l=0.13u $ on when the bit is clear; the width sets the step, 3.14 mV at most at ff over 20 samples on the extracted slice
xswn0_0 outn trimb0 top0_0 vdd sg13_lv_pmos w=0.3u l=0.13u $ on when the bit is set, so a larger code loads outn
xswp1_0 outp trimd1 top1_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn1_0 outn trimb1 top1_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp1_1 outp trimd1 top1_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn1_1 outn trimb1 top1_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp2_0 outp trimd2 top2_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn2_0 outn trimb2 top2_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp2_1 outp trimd2 top2_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn2_1 outn trimb2 top2_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp2_2 outp trimd2 top2_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn2_2 outn trimb2 top2_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp2_3 outp trimd2 top2_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn2_3 outn trimb2 top2_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_0 outp trimd3 top3_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_0 outn trimb3 top3_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_1 outp trimd3 top3_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_1 outn trimb3 top3_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_2 outp trimd3 top3_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_2 outn trimb3 top3_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_3 outp trimd3 top3_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_3 outn trimb3 top3_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_4 outp trimd3 top3_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_4 outn trimb3 top3_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_5 outp trimd3 top3_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_5 outn trimb3 top3_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_6 outp trimd3 top3_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_6 outn trimb3 top3_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp3_7 outp trimd3 top3_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn3_7 outn trimb3 top3_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_0 outp trimd4 top4_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_0 outn trimb4 top4_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_1 outp trimd4 top4_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_1 outn trimb4 top4_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_2 outp trimd4 top4_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_2 outn trimb4 top4_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_3 outp trimd4 top4_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_3 outn trimb4 top4_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_4 outp trimd4 top4_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_4 outn trimb4 top4_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_5 outp trimd4 top4_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_5 outn trimb4 top4_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_6 outp trimd4 top4_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_6 outn trimb4 top4_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_7 outp trimd4 top4_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_7 outn trimb4 top4_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_8 outp trimd4 top4_8 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_8 outn trimb4 top4_8 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_9 outp trimd4 top4_9 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_9 outn trimb4 top4_9 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_10 outp trimd4 top4_10 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_10 outn trimb4 top4_10 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_11 outp trimd4 top4_11 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_11 outn trimb4 top4_11 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_12 outp trimd4 top4_12 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_12 outn trimb4 top4_12 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_13 outp trimd4 top4_13 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_13 outn trimb4 top4_13 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_14 outp trimd4 top4_14 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_14 outn trimb4 top4_14 vdd sg13_lv_pmos w=0.3u l=0.13u
xswp4_15 outp trimd4 top4_15 vdd sg13_lv_pmos w=0.3u l=0.13u
xswn4_15 outn trimb4 top4_15 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends trim_array
