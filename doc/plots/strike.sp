* Strike on q of one warh12t cell in hold, for the datasheet's recovery plot
* datasheet_plots.py puts the corner, the kit cells, the cell's netlist and the strike source ahead of it.
vdd vdd 0 {vdd}

* bitlines held by their precharge devices, wordline low through a kit inverter
xpbl bl 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb blb 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
cbl bl 0 40f
cblb blb 0 40f
vhold hold_in 0 {vdd}
xwl wl hold_in vdd 0 sg13g2_inv_2
cwl wl 0 25f
xcell bl blb wl vdd 0 warh12t

* q holds 0, so the strike charges it from vdd
xhit vdd xcell.q strike charge=50f t0=1n

.ic v(xcell.q)=0 v(xcell.qn)={vdd} v(xcell.vl)={vdd} v(xcell.vr)=0
.options method=gear reltol=1e-4
.control
tran 2p 3n 0 5p uic
wrdata strike_waves.txt v(xcell.q) v(xcell.qn) v(xcell.vl) v(xcell.vr)
.endc
.end
