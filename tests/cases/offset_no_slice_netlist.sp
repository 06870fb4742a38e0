* The cells of bench offset
.subckt warh12t bl blb wl vdd vss
.ends warh12t
