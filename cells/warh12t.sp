* WARH 12T bitcell (the WARH 12T cell paper, section 2.1)
* Stable in (q qn vl vr) = (0 1 1 0) and (1 0 0 1). The symmetric point with q = qn near 0.1 V and
* vl = vr high is a saddle that leakage resolves only after microseconds, and an upward strike on
* vl or vr leaves the cell there.
.subckt warh12t bl blb wl vdd vss

* output latch
xp1 q qn vdd vdd sg13_lv_pmos w=0.36u l=0.13u $ pull-up ratio 1.2 against N5
xp2 qn q vdd vdd sg13_lv_pmos w=0.36u l=0.13u $ pull-up ratio 1.2 against N6
xn1 q vl vss vss sg13_lv_nmos w=0.72u l=0.13u $ cell ratio 2.4 against N5
xn2 qn vr vss vss sg13_lv_nmos w=0.72u l=0.13u $ cell ratio 2.4 against N6

* feedback latch
* A strike on q holds it near vdd + 0.9 V for about 100 ps and drives N3 hard, so P3 must keep vl
* up against a fully overdriven N3. The paper's second pull-up ratio of 4.5 loses that fight here,
* and P3/N3 is about 15 instead.
xp3 vl vr vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ a strike on q flips the cell at ss below 1.0u
xp4 vr vl vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of P3
xn3 vl q vss vss sg13_lv_nmos w=0.15u l=0.2u $ long to lose against P3 while q is struck
xn4 vr qn vss vss sg13_lv_nmos w=0.15u l=0.2u $ mirror of N3, holds the read bump on vr to 0.22 V at tt

* access
xn5 q wl bl vss sg13_lv_nmos w=0.3u l=0.13u $ read current and write of q
xn6 qn wl blb vss sg13_lv_nmos w=0.3u l=0.13u $ read current and write of qn
xn7 vr wl bl vss sg13_lv_nmos w=0.15u l=0.2u $ long to keep the read bump on vr off N2
xn8 vl wl blb vss sg13_lv_nmos w=0.15u l=0.2u $ mirror of N7, still writes vl within 0.5 ns at sf

.ends warh12t
