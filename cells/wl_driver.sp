* Wordline driver, one per row
.subckt wl_driver wlb wl vdd vss

* three stages, each skewed toward the edge that raises the wordline
xp1 n1 wlb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 4 to 1 toward the rising n1
xn1 n1 wlb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=3u l=0.13u $ pulls n2 low, which raises the wordline
xp3 wl n2 vdd vdd sg13_lv_pmos w=8u l=0.13u $ 8 cells of 0.9 um access gate plus wire, about 40 fF
xn3 wl n2 vss vss sg13_lv_nmos w=2.5u l=0.13u $ the falling edge only has to beat the delayed precharge

* wire load
* 125 um of wordline across the 8 columns
cwire wl vss 25f
.ends wl_driver
