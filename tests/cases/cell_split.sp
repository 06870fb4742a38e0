* two cross-coupled inverters and a neighbour that must stay untouched
.subckt other a q vdd vss
xn1 q a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 a q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends other

.SUBCKT latch bl wl vdd vss
* q side drivers come first, its gates follow
xp1 q qn vdd vdd sg13_lv_pmos w=0.36u l=0.13u $ pull-up
xn1 q qn vss vss sg13_lv_nmos
+ w=0.72u l=0.13u
xa bl wl q vss sg13_lv_nmos w=0.3u l=0.13u
c1 q vss 1f
xp2 qn q vdd vdd sg13_lv_pmos w=0.36u l=0.13u
xn2 qn Q vss vss sg13_lv_nmos w=0.72u l=0.13u
.ENDS latch
