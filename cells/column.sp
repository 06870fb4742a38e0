* MEISA column: the column slice and 14 more bitcells on one bitline pair

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss
xslice bl blb wl0 wl1 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd vss column_slice

xcell2 bl blb wl2 vdd vss warh12t
xcell3 bl blb wl3 vdd vss warh12t
xcell4 bl blb wl4 vdd vss warh12t
xcell5 bl blb wl5 vdd vss warh12t
xcell6 bl blb wl6 vdd vss warh12t
xcell7 bl blb wl7 vdd vss warh12t
xcell8 bl blb wl8 vdd vss warh12t
xcell9 bl blb wl9 vdd vss warh12t
xcell10 bl blb wl10 vdd vss warh12t
xcell11 bl blb wl11 vdd vss warh12t
xcell12 bl blb wl12 vdd vss warh12t
xcell13 bl blb wl13 vdd vss warh12t
xcell14 bl blb wl14 vdd vss warh12t
xcell15 bl blb wl15 vdd vss warh12t

* wire load, 14 cells of 2.5 um on each bitline
cbl bl vss 7f
cblb blb vss 7f
.ends column
