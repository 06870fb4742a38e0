* Row decoder: address buffers, two 2-to-4 predecoders, the low one gated by wl_en, one NAND2 per row
.subckt row_decoder a0 a1 a2 a3 wl_en wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd vss

* address buffers
* The true side has its own small first inverter so that the complement
* line is not loaded by the second stage.
xp_an0 a0_n a0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ complement, drives two predecoder gates and the wire
xn_an0 a0_n a0 vss vss sg13_lv_nmos w=1u l=0.13u
xp_ab0 a0_b a0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ small first stage keeps the register load at 5.25 um of gate
xn_ab0 a0_b a0 vss vss sg13_lv_nmos w=0.75u l=0.13u
xp_at0 a0_t a0_b vdd vdd sg13_lv_pmos w=4u l=0.13u $ true, same load as the complement
xn_at0 a0_t a0_b vss vss sg13_lv_nmos w=2u l=0.13u
xp_an1 a1_n a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn_an1 a1_n a1 vss vss sg13_lv_nmos w=1u l=0.13u
xp_ab1 a1_b a1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn_ab1 a1_b a1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xp_at1 a1_t a1_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xn_at1 a1_t a1_b vss vss sg13_lv_nmos w=2u l=0.13u
xp_an2 a2_n a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn_an2 a2_n a2 vss vss sg13_lv_nmos w=1u l=0.13u
xp_ab2 a2_b a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn_ab2 a2_b a2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xp_at2 a2_t a2_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xn_at2 a2_t a2_b vss vss sg13_lv_nmos w=2u l=0.13u
xp_an3 a3_n a3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn_an3 a3_n a3 vss vss sg13_lv_nmos w=1u l=0.13u
xp_ab3 a3_b a3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn_ab3 a3_b a3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xp_at3 a3_t a3_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xn_at3 a3_t a3_b vss vss sg13_lv_nmos w=2u l=0.13u

* predecoders
* Only the low predecoders take wl_en, so a row needs wl_en and the high
* address stays decoded between accesses. wl_en sits at the top of each NMOS
* stack because it arrives last.
xp_low0e low0_n wl_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ light load on the address lines
xp_low0b low0_n a1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low0a low0_n a0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_low0e low0_n wl_en low0_s1 vss sg13_lv_nmos w=2.5u l=0.13u $ three in series, sized for the falling output that selects a row
xn_low0b low0_s1 a1_n low0_s0 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low0a low0_s0 a0_n vss vss sg13_lv_nmos w=2.5u l=0.13u
xp_low0i low0 low0_n vdd vdd sg13_lv_pmos w=5u l=0.13u $ rising edge selects, drives four row NAND inputs and 40 um of line
xn_low0i low0 low0_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_low1e low1_n wl_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low1b low1_n a1_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low1a low1_n a0_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_low1e low1_n wl_en low1_s1 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low1b low1_s1 a1_n low1_s0 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low1a low1_s0 a0_t vss vss sg13_lv_nmos w=2.5u l=0.13u
xp_low1i low1 low1_n vdd vdd sg13_lv_pmos w=5u l=0.13u
xn_low1i low1 low1_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_low2e low2_n wl_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low2b low2_n a1_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low2a low2_n a0_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_low2e low2_n wl_en low2_s1 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low2b low2_s1 a1_t low2_s0 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low2a low2_s0 a0_n vss vss sg13_lv_nmos w=2.5u l=0.13u
xp_low2i low2 low2_n vdd vdd sg13_lv_pmos w=5u l=0.13u
xn_low2i low2 low2_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_low3e low3_n wl_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low3b low3_n a1_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_low3a low3_n a0_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_low3e low3_n wl_en low3_s1 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low3b low3_s1 a1_t low3_s0 vss sg13_lv_nmos w=2.5u l=0.13u
xn_low3a low3_s0 a0_t vss vss sg13_lv_nmos w=2.5u l=0.13u
xp_low3i low3 low3_n vdd vdd sg13_lv_pmos w=5u l=0.13u
xn_low3i low3 low3_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_high0b high0_n a3_n vdd vdd sg13_lv_pmos w=1u l=0.13u $ light load on the address lines
xp_high0a high0_n a2_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_high0b high0_n a3_n high0_s0 vss sg13_lv_nmos w=2u l=0.13u $ two in series, settled before wl_en reaches the low predecoders
xn_high0a high0_s0 a2_n vss vss sg13_lv_nmos w=2u l=0.13u
xp_high0i high0 high0_n vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives four row NAND inputs and 40 um of line, only when the high address changes
xn_high0i high0 high0_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_high1b high1_n a3_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_high1a high1_n a2_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_high1b high1_n a3_n high1_s0 vss sg13_lv_nmos w=2u l=0.13u
xn_high1a high1_s0 a2_t vss vss sg13_lv_nmos w=2u l=0.13u
xp_high1i high1 high1_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xn_high1i high1 high1_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_high2b high2_n a3_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_high2a high2_n a2_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_high2b high2_n a3_t high2_s0 vss sg13_lv_nmos w=2u l=0.13u
xn_high2a high2_s0 a2_n vss vss sg13_lv_nmos w=2u l=0.13u
xp_high2i high2 high2_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xn_high2i high2 high2_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xp_high3b high3_n a3_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xp_high3a high3_n a2_t vdd vdd sg13_lv_pmos w=1u l=0.13u
xn_high3b high3_n a3_t high3_s0 vss sg13_lv_nmos w=2u l=0.13u
xn_high3a high3_s0 a2_t vss vss sg13_lv_nmos w=2u l=0.13u
xp_high3i high3 high3_n vdd vdd sg13_lv_pmos w=3u l=0.13u
xn_high3i high3 high3_n vss vss sg13_lv_nmos w=1.5u l=0.13u

* row gates
xp_row0a wlb0 low0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ only holds a deselected row high
xp_row0b wlb0 high0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row0b wlb0 high0 row0_s vss sg13_lv_nmos w=2u l=0.13u $ two in series, a falling output selects the row
xn_row0a row0_s low0 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row1a wlb1 low1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row1b wlb1 high0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row1b wlb1 high0 row1_s vss sg13_lv_nmos w=2u l=0.13u
xn_row1a row1_s low1 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row2a wlb2 low2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row2b wlb2 high0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row2b wlb2 high0 row2_s vss sg13_lv_nmos w=2u l=0.13u
xn_row2a row2_s low2 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row3a wlb3 low3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row3b wlb3 high0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row3b wlb3 high0 row3_s vss sg13_lv_nmos w=2u l=0.13u
xn_row3a row3_s low3 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row4a wlb4 low0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row4b wlb4 high1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row4b wlb4 high1 row4_s vss sg13_lv_nmos w=2u l=0.13u
xn_row4a row4_s low0 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row5a wlb5 low1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row5b wlb5 high1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row5b wlb5 high1 row5_s vss sg13_lv_nmos w=2u l=0.13u
xn_row5a row5_s low1 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row6a wlb6 low2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row6b wlb6 high1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row6b wlb6 high1 row6_s vss sg13_lv_nmos w=2u l=0.13u
xn_row6a row6_s low2 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row7a wlb7 low3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row7b wlb7 high1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row7b wlb7 high1 row7_s vss sg13_lv_nmos w=2u l=0.13u
xn_row7a row7_s low3 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row8a wlb8 low0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row8b wlb8 high2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row8b wlb8 high2 row8_s vss sg13_lv_nmos w=2u l=0.13u
xn_row8a row8_s low0 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row9a wlb9 low1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row9b wlb9 high2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row9b wlb9 high2 row9_s vss sg13_lv_nmos w=2u l=0.13u
xn_row9a row9_s low1 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row10a wlb10 low2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row10b wlb10 high2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row10b wlb10 high2 row10_s vss sg13_lv_nmos w=2u l=0.13u
xn_row10a row10_s low2 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row11a wlb11 low3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row11b wlb11 high2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row11b wlb11 high2 row11_s vss sg13_lv_nmos w=2u l=0.13u
xn_row11a row11_s low3 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row12a wlb12 low0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row12b wlb12 high3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row12b wlb12 high3 row12_s vss sg13_lv_nmos w=2u l=0.13u
xn_row12a row12_s low0 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row13a wlb13 low1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row13b wlb13 high3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row13b wlb13 high3 row13_s vss sg13_lv_nmos w=2u l=0.13u
xn_row13a row13_s low1 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row14a wlb14 low2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row14b wlb14 high3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row14b wlb14 high3 row14_s vss sg13_lv_nmos w=2u l=0.13u
xn_row14a row14_s low2 vss vss sg13_lv_nmos w=2u l=0.13u
xp_row15a wlb15 low3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xp_row15b wlb15 high3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn_row15b wlb15 high3 row15_s vss sg13_lv_nmos w=2u l=0.13u
xn_row15a row15_s low3 vss vss sg13_lv_nmos w=2u l=0.13u

* wire load
* address lines, 20 um each
cwire_an0 a0_n vss 4f
cwire_at0 a0_t vss 4f
cwire_an1 a1_n vss 4f
cwire_at1 a1_t vss 4f
cwire_an2 a2_n vss 4f
cwire_at2 a2_t vss 4f
cwire_an3 a3_n vss 4f
cwire_at3 a3_t vss 4f
* predecode lines along 16 rows of 2.5 um
cwire_low0 low0 vss 8f
cwire_low1 low1 vss 8f
cwire_low2 low2 vss 8f
cwire_low3 low3 vss 8f
cwire_high0 high0 vss 8f
cwire_high1 high1 vss 8f
cwire_high2 high2 vss 8f
cwire_high3 high3 vss 8f
* row gate to driver, 5 um
cwire_wlb0 wlb0 vss 1f
cwire_wlb1 wlb1 vss 1f
cwire_wlb2 wlb2 vss 1f
cwire_wlb3 wlb3 vss 1f
cwire_wlb4 wlb4 vss 1f
cwire_wlb5 wlb5 vss 1f
cwire_wlb6 wlb6 vss 1f
cwire_wlb7 wlb7 vss 1f
cwire_wlb8 wlb8 vss 1f
cwire_wlb9 wlb9 vss 1f
cwire_wlb10 wlb10 vss 1f
cwire_wlb11 wlb11 vss 1f
cwire_wlb12 wlb12 vss 1f
cwire_wlb13 wlb13 vss 1f
cwire_wlb14 wlb14 vss 1f
cwire_wlb15 wlb15 vss 1f
.ends row_decoder
