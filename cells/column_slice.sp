* MEISA column slice: two bitcells, precharge and write, sense amplifier
.include sense_amp.sp
.include trim_array.sp
.include precharge_write.sp

.subckt column_slice bl blb wl0 wl1 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss
xcell0 bl blb wl0 vdd vss warh12t
xcell1 bl blb wl1 vdd vss warh12t
xprecharge bl blb pre_n wr_en din vdd vss precharge_write
xsense bl blb sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss sense_amp
.ends column_slice
