* Double-exponential strike current
* Instance as "xhit vdd q strike charge=50f t0=2n" for a node at 0 and "xhit q vss strike ..." for a
* node at 1: the current flows from the first terminal to the second. charge and t0 have no usable
* default, so a call that leaves one out stops ngspice.
.subckt strike from to charge=strike_charge_not_given t0=strike_t0_not_given rise=10p fall=100p
bhit from to i = {charge/(fall-rise)} * (time >= {t0} ? exp(-(time-{t0})/{fall}) - exp(-(time-{t0})/{rise}) : 0)

* The corners of this source force time points through the strike, which the cell's recovery needs:
* with steps of up to 200 ps and reltol 1e-3, a cell at ss that recovers with finer steps flipped.
vmark mark 0 pwl(0 0 {t0 + 0p} 0 {t0 + 10p} 1 {t0 + 20p} 0 {t0 + 35p} 1 {t0 + 50p} 0 {t0 + 70p} 1 {t0 + 100p} 0 {t0 + 140p} 1 {t0 + 200p} 0 {t0 + 300p} 1 {t0 + 450p} 0)
.ends strike
