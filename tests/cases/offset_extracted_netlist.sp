* The cells of bench offset
* column_slice, extracted by Magic
.subckt column_slice bl blb wl0 wl1 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss
X0 vdd sae xsense_outn vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X1 xsense_dp xsense_outn xsense_outp vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X8 vdd xcell0_qn xcell0_q vdd sg13_lv_pmos ad=0.1224p pd=1.4u as=0.1224p ps=1.4u w=0.36u l=0.13u
X11 xsense_xtrim_top0 xsense_xtrim_trimd0 xsense_dp vdd sg13_lv_pmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=0.13u
C0 xsense_hold vss 1.2f
.ends column_slice
