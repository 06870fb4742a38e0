* Column slice: write and read back both cells, each read after a read of the opposite bit
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, ramped up so the operating point starts from 0 V
vcore vdd 0 pwl(0 0 1n {vdd})
vbench vdd_bench 0 pwl(0 0 1n {vdd})

* 10 ns cycles from 5 ns. Precharge is on in the low half of each cycle and is released 0.3 ns
* after the rising edge. The wordline is up from 0.6 to 4.5 ns, and in a write wr_en leads it
* from 0.4 ns, as the timing generator's own gate makes it do; in a read sae is up from 1.6 ns.
* cycle 0 writes 0 to cell 0, cycle 1 writes 1 to cell 1, cycles 2 and 3 read them,
* cycle 4 writes 1 to cell 0, cycle 5 writes 0 to cell 1, cycles 6 and 7 read them.
vpre pre_source 0 pwl(0 0 5.3n 0 5.35n {vdd} 10n {vdd} 10.05n 0 15.3n 0 15.35n {vdd} 20n {vdd} 20.05n 0
+ 25.3n 0 25.35n {vdd} 30n {vdd} 30.05n 0 35.3n 0 35.35n {vdd} 40n {vdd} 40.05n 0
+ 45.3n 0 45.35n {vdd} 50n {vdd} 50.05n 0 55.3n 0 55.35n {vdd} 60n {vdd} 60.05n 0
+ 65.3n 0 65.35n {vdd} 70n {vdd} 70.05n 0 75.3n 0 75.35n {vdd} 80n {vdd} 80.05n 0)
vwl0 wl0_source 0 pwl(0 0 5.6n 0 5.65n {vdd} 9.5n {vdd} 9.55n 0 25.6n 0 25.65n {vdd} 29.5n {vdd} 29.55n 0
+ 45.6n 0 45.65n {vdd} 49.5n {vdd} 49.55n 0 65.6n 0 65.65n {vdd} 69.5n {vdd} 69.55n 0)
vwl1 wl1_source 0 pwl(0 0 15.6n 0 15.65n {vdd} 19.5n {vdd} 19.55n 0 35.6n 0 35.65n {vdd} 39.5n {vdd} 39.55n 0
+ 55.6n 0 55.65n {vdd} 59.5n {vdd} 59.55n 0 75.6n 0 75.65n {vdd} 79.5n {vdd} 79.55n 0)
vwr wr_source 0 pwl(0 0 5.4n 0 5.45n {vdd} 9.5n {vdd} 9.55n 0 15.4n 0 15.45n {vdd} 19.5n {vdd} 19.55n 0
+ 45.4n 0 45.45n {vdd} 49.5n {vdd} 49.55n 0 55.4n 0 55.45n {vdd} 59.5n {vdd} 59.55n 0)
vdin din_source 0 pwl(0 0 10.5n 0 10.55n {vdd} 50.5n {vdd} 50.55n 0)
vsae sae_source 0 pwl(0 0 26.6n 0 26.65n {vdd} 29.5n {vdd} 29.55n 0 36.6n 0 36.65n {vdd} 39.5n {vdd} 39.55n 0
+ 66.6n 0 66.65n {vdd} 69.5n {vdd} 69.55n 0 76.6n 0 76.65n {vdd} 79.5n {vdd} 79.55n 0)

* every control through a kit buffer, as the timing generator drives them
xdrive_pre pre_n pre_source vdd_bench 0 sg13g2_buf_4
xdrive_wl0 wl0 wl0_source vdd_bench 0 sg13g2_buf_4
xdrive_wl1 wl1 wl1_source vdd_bench 0 sg13g2_buf_4
xdrive_wr wr_en wr_source vdd_bench 0 sg13g2_buf_4
xdrive_din din din_source vdd_bench 0 sg13g2_buf_1
xdrive_sae sae sae_source vdd_bench 0 sg13g2_buf_4

* trim at mid code 16
xdrive_trim0 trim0 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim1 trim1 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim2 trim2 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim3 trim3 0 vdd_bench 0 sg13g2_buf_1
xdrive_trim4 trim4 vdd_bench vdd_bench 0 sg13g2_buf_1

xslice bl blb wl0 wl1 pre_n wr_en din sae trim0 trim1 trim2 trim3 trim4 sa_out vdd 0 column_slice

* the other 14 cells of the column, holding their words with the wordlines low
xrest2 bl blb 0 vdd 0 warh12t
xrest3 bl blb 0 vdd 0 warh12t
xrest4 bl blb 0 vdd 0 warh12t
xrest5 bl blb 0 vdd 0 warh12t
xrest6 bl blb 0 vdd 0 warh12t
xrest7 bl blb 0 vdd 0 warh12t
xrest8 bl blb 0 vdd 0 warh12t
xrest9 bl blb 0 vdd 0 warh12t
xrest10 bl blb 0 vdd 0 warh12t
xrest11 bl blb 0 vdd 0 warh12t
xrest12 bl blb 0 vdd 0 warh12t
xrest13 bl blb 0 vdd 0 warh12t
xrest14 bl blb 0 vdd 0 warh12t
xrest15 bl blb 0 vdd 0 warh12t
xout dout sa_out vdd 0 sg13g2_buf_2
cdout dout 0 10f $ load on dout, as in the timing bench

.options method=gear reltol=1e-4
.save v(vdd) v(bl) v(blb) v(sae) v(sa_out)

.control
tran 10p 85n 0 50p
let supply = v(vdd)[length(v(vdd)) - 1]

* sa_out at the end of each read, while sae is still up, and the bitlines when sae rises.
* A failed measure keeps the -1 it starts from, and then no figure is printed.
let read0 = -1
let read1 = -1
let read2 = -1
let read3 = -1
let bl0 = -1
let blb0 = -1
let bl1 = -1
let blb1 = -1
let bl2 = -1
let blb2 = -1
let bl3 = -1
let blb3 = -1
meas tran read0 find v(sa_out) at=29.3n
meas tran read1 find v(sa_out) at=39.3n
meas tran read2 find v(sa_out) at=69.3n
meas tran read3 find v(sa_out) at=79.3n
meas tran bl0 find v(bl) at=26.6n
meas tran blb0 find v(blb) at=26.6n
meas tran bl1 find v(bl) at=36.6n
meas tran blb1 find v(blb) at=36.6n
meas tran bl2 find v(bl) at=66.6n
meas tran blb2 find v(blb) at=66.6n
meas tran bl3 find v(bl) at=76.6n
meas tran blb3 find v(blb) at=76.6n
let lowest = min(min(min(read0, read1), min(read2, read3)), min(min(bl0, blb0), min(bl1, blb1)))
let lowest = min(lowest, min(min(bl2, blb2), min(bl3, blb3)))

* cell 0 holds 0 then 1, cell 1 holds 1 then 0; a read is right when sa_out is on the rail
* of its bit, within 10% of the supply
if lowest < -0.5
  echo "error: a measurement of the slice found no value"
else
  let good = 0
  if read0 < 0.1 * supply
    let good = good + 1
  end
  if read1 > 0.9 * supply
    let good = good + 1
  end
  if read2 > 0.9 * supply
    let good = good + 1
  end
  if read3 < 0.1 * supply
    let good = good + 1
  end
  let reads_ok = good
  let split_mv = min(min(abs(bl0 - blb0), abs(bl1 - blb1)), min(abs(bl2 - blb2), abs(bl3 - blb3))) * 1000
  print reads_ok split_mv
end
.endc
.end
