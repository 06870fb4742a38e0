* Wordline driver, one per row
.subckt wl_driver wlb wl vdd vss
xp wl wlb vdd vdd sg13_lv_pmos w=8u l=0.13u $ 8 cells of 0.9 um access gate plus 25 fF of wire
xn wl wlb vss vss sg13_lv_nmos w=2.5u l=0.13u $ the falling edge only has to beat the delayed precharge

* wire load
* 125 um of wordline across the 8 columns
cwire wl vss 25f
.ends wl_driver
