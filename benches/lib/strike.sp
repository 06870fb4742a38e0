* Double-exponential strike current
* Instance as "xhit vdd q strike charge=50f t0=2n" for a node at 0 and "xhit q vss strike ..." for a
* node at 1: the current flows from the first terminal to the second. charge and t0 have no usable
* default, so a call that leaves one out stops ngspice.
.subckt strike from to charge=strike_charge_not_given t0=strike_t0_not_given rise=10p fall=100p
bhit from to i = {charge/(fall-rise)} * (time >= {t0} ? exp(-(time-{t0})/{fall}) - exp(-(time-{t0})/{rise}) : 0)
.ends strike
