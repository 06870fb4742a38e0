* The cells of bench offset
.subckt trim_array dn dp trim0 trim1 trim2 trim3 trim4 sae vdd vss
xcb0_0 mid top0 cap_cmim w=1.145u l=1.145u
xcm0 mid vss cap_cmim w=1.145u l=1.145u
.ends trim_array
.subckt sense_amp bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss
xtrim dn dp trim0 trim1 trim2 trim3 trim4 sae vdd vss trim_array
.ends sense_amp
.subckt column_slice bl blb wl0 wl1 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss
xsense bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss sense_amp
.ends column_slice
