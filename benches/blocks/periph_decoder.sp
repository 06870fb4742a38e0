* Row decoder and wordline drivers: register output to wordline
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/warh12t.sp
.include ../../cells/row_decoder.sp
.include ../../cells/wl_driver.sp
.param vdd=1.2
.temp 27
.options method=gear reltol=1e-4

vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* clock, addresses and wl_en through kit buffers
* Addresses 0, 3, 2, 1 on the edges at 5, 15, 25 and 35 ns with wl_en high,
* then wl_en low from 40 to 43 ns with address 1 held.
vclock clk_source 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
xclock_buffer clk clk_source vdd_bench 0 sg13g2_buf_4
vaddr0 addr0_source 0 pwl(0 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0 32n 0 32.05n {vdd})
vaddr1 addr1_source 0 pwl(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0)
vaddr2 addr2_source 0 0
vaddr3 addr3_source 0 0
venable enable_source 0 pwl(0 0 1n 0 1.05n {vdd} 40n {vdd} 40.05n 0 43n 0 43.05n {vdd})
vreset rst_n 0 {vdd}
xaddr0_buffer addr0 addr0_source vdd_bench 0 sg13g2_buf_1
xaddr1_buffer addr1 addr1_source vdd_bench 0 sg13g2_buf_1
xaddr2_buffer addr2 addr2_source vdd_bench 0 sg13g2_buf_1
xaddr3_buffer addr3 addr3_source vdd_bench 0 sg13g2_buf_1
xenable_buffer wl_en enable_source vdd_bench 0 sg13g2_buf_4

* address registers
xreg_addr0 a_q0 a_qn0 clk addr0 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr1 a_q1 a_qn1 clk addr1 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr2 a_q2 a_qn2 clk addr2 rst_n vdd 0 sg13g2_dfrbp_1
xreg_addr3 a_q3 a_qn3 clk addr3 rst_n vdd 0 sg13g2_dfrbp_1

* blocks under test
xdecoder a_q0 a_q1 a_q2 a_q3 wl_en wlb0 wlb1 wlb2 wlb3 wlb4 wlb5 wlb6 wlb7 wlb8 wlb9 wlb10 wlb11 wlb12 wlb13 wlb14 wlb15 vdd 0 row_decoder
xdriver0 wlb0 wl0 vdd 0 wl_driver
xdriver1 wlb1 wl1 vdd 0 wl_driver
xdriver2 wlb2 wl2 vdd 0 wl_driver
xdriver3 wlb3 wl3 vdd 0 wl_driver
xdriver4 wlb4 wl4 vdd 0 wl_driver
xdriver5 wlb5 wl5 vdd 0 wl_driver
xdriver6 wlb6 wl6 vdd 0 wl_driver
xdriver7 wlb7 wl7 vdd 0 wl_driver
xdriver8 wlb8 wl8 vdd 0 wl_driver
xdriver9 wlb9 wl9 vdd 0 wl_driver
xdriver10 wlb10 wl10 vdd 0 wl_driver
xdriver11 wlb11 wl11 vdd 0 wl_driver
xdriver12 wlb12 wl12 vdd 0 wl_driver
xdriver13 wlb13 wl13 vdd 0 wl_driver
xdriver14 wlb14 wl14 vdd 0 wl_driver
xdriver15 wlb15 wl15 vdd 0 wl_driver

* eight cells on each of words 0 to 3, bitlines held at vdd
xcell0_0 vdd vdd wl0 vdd 0 warh12t
xcell0_1 vdd vdd wl0 vdd 0 warh12t
xcell0_2 vdd vdd wl0 vdd 0 warh12t
xcell0_3 vdd vdd wl0 vdd 0 warh12t
xcell0_4 vdd vdd wl0 vdd 0 warh12t
xcell0_5 vdd vdd wl0 vdd 0 warh12t
xcell0_6 vdd vdd wl0 vdd 0 warh12t
xcell0_7 vdd vdd wl0 vdd 0 warh12t
xcell1_0 vdd vdd wl1 vdd 0 warh12t
xcell1_1 vdd vdd wl1 vdd 0 warh12t
xcell1_2 vdd vdd wl1 vdd 0 warh12t
xcell1_3 vdd vdd wl1 vdd 0 warh12t
xcell1_4 vdd vdd wl1 vdd 0 warh12t
xcell1_5 vdd vdd wl1 vdd 0 warh12t
xcell1_6 vdd vdd wl1 vdd 0 warh12t
xcell1_7 vdd vdd wl1 vdd 0 warh12t
xcell2_0 vdd vdd wl2 vdd 0 warh12t
xcell2_1 vdd vdd wl2 vdd 0 warh12t
xcell2_2 vdd vdd wl2 vdd 0 warh12t
xcell2_3 vdd vdd wl2 vdd 0 warh12t
xcell2_4 vdd vdd wl2 vdd 0 warh12t
xcell2_5 vdd vdd wl2 vdd 0 warh12t
xcell2_6 vdd vdd wl2 vdd 0 warh12t
xcell2_7 vdd vdd wl2 vdd 0 warh12t
xcell3_0 vdd vdd wl3 vdd 0 warh12t
xcell3_1 vdd vdd wl3 vdd 0 warh12t
xcell3_2 vdd vdd wl3 vdd 0 warh12t
xcell3_3 vdd vdd wl3 vdd 0 warh12t
xcell3_4 vdd vdd wl3 vdd 0 warh12t
xcell3_5 vdd vdd wl3 vdd 0 warh12t
xcell3_6 vdd vdd wl3 vdd 0 warh12t
xcell3_7 vdd vdd wl3 vdd 0 warh12t

* wire load
* register outputs over 30 um, wl_en across the predecoders
cwire_a_q0 a_q0 0 6f
cwire_a_q1 a_q1 0 6f
cwire_a_q2 a_q2 0 6f
cwire_a_q3 a_q3 0 6f
cwire_wl_en wl_en 0 6f

.tran 5p 46n 0 20p
.save v(vdd) v(a_q0) v(a_q1) v(wl_en) v(wl0) v(wl1) v(wl2) v(wl3)
.control
run
let supply = v(vdd)
let half = 0.5 * supply
meas tran a0_rise when v(a_q0)=half rise=1
meas tran wl3_rise when v(wl3)=half rise=1
meas tran wl0_fall when v(wl0)=half fall=1
meas tran a0_fall when v(a_q0)=half fall=1
meas tran wl2_rise when v(wl2)=half rise=1
meas tran wl3_fall when v(wl3)=half fall=1
meas tran a1_fall when v(a_q1)=half fall=1
meas tran a0_rise2 when v(a_q0)=half rise=2
meas tran wl1_rise when v(wl1)=half rise=1
meas tran enable_fall when v(wl_en)=half fall=1
meas tran wl1_fall when v(wl1)=half fall=1
meas tran enable_rise when v(wl_en)=half rise=2
meas tran wl1_rise2 when v(wl1)=half rise=2
let address_to_wl3 = wl3_rise - a0_rise
let address_to_wl2 = wl2_rise - a0_fall
let address_to_wl1 = wl1_rise - max(a1_fall, a0_rise2)
let address_to_wl_fall = wl3_fall - a0_fall
let decoder_delay = max(max(address_to_wl3, address_to_wl2), address_to_wl1)
let wl_en_to_wl = wl1_rise2 - enable_rise
let wl_en_to_wl_fall = wl1_fall - enable_fall
print address_to_wl3 address_to_wl2 address_to_wl1 address_to_wl_fall decoder_delay wl_en_to_wl wl_en_to_wl_fall
.endc
.end
