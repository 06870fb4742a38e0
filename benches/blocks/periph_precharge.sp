* Precharge and write driver on one column: write time and bitline restore
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/warh12t.sp
.include ../../cells/precharge_write.sp
.include ../../cells/wl_driver.sp
.include ../../cells/sense_amp.sp
.include ../../cells/trim_array.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* control through kit buffers
* Cycle of 10 ns: the row is written with 0 in the first cycle, 1 in the
* second, and read in the third. wr_en and the wordline start together here,
* which is harder on the write than the timing generator, where wr_en leads.
vpre pre_source 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 11n 0 11.05n {vdd} 16n {vdd} 16.05n 0 21n 0 21.05n {vdd} 26n {vdd} 26.05n 0)
vwr wr_source 0 pwl(0 0 1.5n 0 1.55n {vdd} 5.5n {vdd} 5.55n 0 11.5n 0 11.55n {vdd} 15.5n {vdd} 15.55n 0)
vwl wl_source 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 5.5n 0 5.55n {vdd} 11.5n {vdd} 11.55n 0 15.5n 0 15.55n {vdd} 21.5n {vdd} 21.55n 0 25.5n 0 25.55n {vdd})
vdin din_source 0 pwl(0 0 10.5n 0 10.55n {vdd})
xpre_buffer pre_n pre_source vdd_bench 0 sg13g2_buf_8
xwr_buffer wr_en wr_source vdd_bench 0 sg13g2_buf_4
xdin_buffer din din_source vdd_bench 0 sg13g2_buf_1
xwl_buffer wlb wl_source vdd_bench 0 sg13g2_buf_2
xdriver wlb wl vdd 0 wl_driver

* device under test
xprecharge bl blb pre_n wr_en din vdd 0 precharge_write

* bitline load: the row under test and 15 idle cells
xcell0 bl blb wl vdd 0 warh12t
xidle1 bl blb 0 vdd 0 warh12t
xidle2 bl blb 0 vdd 0 warh12t
xidle3 bl blb 0 vdd 0 warh12t
xidle4 bl blb 0 vdd 0 warh12t
xidle5 bl blb 0 vdd 0 warh12t
xidle6 bl blb 0 vdd 0 warh12t
xidle7 bl blb 0 vdd 0 warh12t
xidle8 bl blb 0 vdd 0 warh12t
xidle9 bl blb 0 vdd 0 warh12t
xidle10 bl blb 0 vdd 0 warh12t
xidle11 bl blb 0 vdd 0 warh12t
xidle12 bl blb 0 vdd 0 warh12t
xidle13 bl blb 0 vdd 0 warh12t
xidle14 bl blb 0 vdd 0 warh12t
xidle15 bl blb 0 vdd 0 warh12t
xsense bl blb 0 0 0 0 0 0 sa_out vdd 0 sense_amp

* wire load
* 80 um of bitline
cwire_bl bl 0 16f
cwire_blb blb 0 16f

* start the cell at q = 1 so that the first write flips it
.ic v(xcell0.q)={vdd} v(xcell0.qn)=0 v(xcell0.vl)=0 v(xcell0.vr)={vdd}

.tran 5p 30n 0 20p
.save v(vdd) v(bl) v(blb) v(wl) v(pre_n) v(wr_en) v(xcell0.q) v(xcell0.qn) v(xcell0.vl) v(xcell0.vr) i(vcore)
.control
run
let supply = v(vdd)
let high = 0.9 * supply
let low = 0.1 * supply
let half = 0.5 * supply
let settled = supply - 0.01
meas tran wl_rise0 when v(wl)=half rise=1
meas tran q_low when v(xcell0.q)=low fall=1
meas tran qn_high when v(xcell0.qn)=high rise=1
meas tran vl_high when v(xcell0.vl)=high rise=1
meas tran vr_low when v(xcell0.vr)=low fall=1
meas tran wl_rise1 when v(wl)=half rise=2
meas tran q_high when v(xcell0.q)=high rise=1
meas tran qn_low when v(xcell0.qn)=low fall=1
meas tran vl_low when v(xcell0.vl)=low fall=1
meas tran vr_high when v(xcell0.vr)=high rise=1
meas tran pre_fall0 when v(pre_n)=half fall=1
meas tran bl_restored when v(bl)=settled rise=1 from=6n
meas tran pre_fall1 when v(pre_n)=half fall=2
meas tran blb_restored when v(blb)=settled rise=1 from=16n
meas tran pre_fall2 when v(pre_n)=half fall=3
meas tran read_restored when v(blb)=settled rise=1 from=26n
meas tran bl_min min v(bl) from=1n to=6n
meas tran blb_min min v(blb) from=21n to=26n
let write0 = max(max(q_low, qn_high), max(vl_high, vr_low)) - wl_rise0
let write1 = max(max(q_high, qn_low), max(vl_low, vr_high)) - wl_rise1
let restore_write0 = bl_restored - pre_fall0
let restore_write1 = blb_restored - pre_fall1
let restore_read = read_restored - pre_fall2
print write0 write1 restore_write0 restore_write1 restore_read bl_min blb_min
.endc
.end
