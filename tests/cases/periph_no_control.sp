* A bench whose control block was cut off
vdd vdd 0 1.2
.tran 5p 30n 0 20p
.end
