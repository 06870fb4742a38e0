* Known waveforms for the power bench: each group draws a set current over edges 3 to 6
vsupply_array vdd_array 0 1.2
varray supply_array 0 1.2
vsense supply_sense 0 1.2
vrows supply_rows 0 1.2
vtiming supply_timing 0 1.2
vregisters supply_registers 0 1.2
voutputs supply_outputs 0 1.2

* 0.5, 0.25, 0.1, 0.2, 0.15 and 0.05 mA from 35 ns to 75 ns, 2 mA each before that
isense supply_sense 0 pwl(0 2m 34.9n 2m 35n {sense_ma*1m} 75n {sense_ma*1m})
iarray supply_array 0 pwl(0 2m 34.9n 2m 35n 0.25m 75n 0.25m)
irows supply_rows 0 pwl(0 2m 34.9n 2m 35n 0.1m 75n 0.1m)
itiming supply_timing 0 pwl(0 2m 34.9n 2m 35n 0.2m 75n 0.2m)
iregisters supply_registers 0 pwl(0 2m 34.9n 2m 35n 0.15m 75n 0.15m)
ioutputs supply_outputs 0 pwl(0 2m 34.9n 2m 35n 0.05m 75n 0.05m)

* dout0 reads 1, 0, 1 on edges 1, 3 and 5, dout1 the inverse; the written cells end at their data
vdout0 dout0 0 pwl(0 0 7n 0 7.1n 1.2 37n 1.2 37.1n {out0_read2} 57n {out0_read2} 57.1n 1.2)
vdout1 dout1 0 pwl(0 0 7n 0 7.1n 0 37n 0 37.1n 1.2 57n 1.2 57.1n 0)
vq0_2 xcolumn0.xcell2.q 0 pwl(0 0 46n 0 46.1n {q0_write2})
vq1_2 xcolumn1.xcell2.q 0 pwl(0 1.2 46n 1.2 46.1n 0)
vq0_3 xcolumn0.xcell3.q 0 pwl(0 1.2 66n 1.2 66.1n 0)
vq1_3 xcolumn1.xcell3.q 0 pwl(0 0 66n 0 66.1n 1.2)
