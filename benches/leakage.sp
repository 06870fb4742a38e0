* Hold leakage of one warh12t bit
.include ../cells/warh12t.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vwl_in wl_in 0 {vdd}

* Each cell returns through its own vss source, so that source carries the supply leakage,
* the bitline leakage through N5 to N8, and the junction and gate leakage of the cell.
vss0 vss0 0 0
vss1 vss1 0 0

* cell holding 0
xwl0 wl0 wl_in vdd 0 sg13g2_inv_1
xpbl0 bl0 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb0 blb0 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
cbl0 bl0 0 40f
cblb0 blb0 0 40f
xcell0 bl0 blb0 wl0 vdd vss0 warh12t

* cell holding 1
xwl1 wl1 wl_in vdd 0 sg13g2_inv_1
xpbl1 bl1 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xpblb1 blb1 0 vdd vdd sg13_lv_pmos w=1u l=0.13u
cbl1 bl1 0 40f
cblb1 blb1 0 40f
xcell1 bl1 blb1 wl1 vdd vss1 warh12t

.ic v(xcell0.q)=0 v(xcell0.qn)={vdd} v(xcell0.vl)={vdd} v(xcell0.vr)=0
+ v(xcell1.q)={vdd} v(xcell1.qn)=0 v(xcell1.vl)=0 v(xcell1.vr)={vdd}
+ v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}

.tran 10p 20n 0 50p

.control
run
meas tran hold0 avg i(vss0) from=10n to=20n
meas tran hold1 avg i(vss1) from=10n to=20n
meas tran q0 find v(xcell0.q) at=20n
meas tran q1 find v(xcell1.q) at=20n
let vsupply = v(vdd)[0]
let hold_na = hold0 * 1e9
if hold1 > hold0
  let hold_na = hold1 * 1e9
end

* A cell that lost its state gives no figure
if q0 < 0.1 * vsupply
  if q1 > 0.9 * vsupply
    print hold_na
  else
    echo "error: the cell holding 1 lost its state"
  end
else
  echo "error: the cell holding 0 lost its state"
end
.endc
.end
