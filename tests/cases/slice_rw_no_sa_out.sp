* The slice bench's waveforms without sa_out
vvdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
