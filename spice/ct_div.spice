* ct_div: divide-by-two quadrature generator

.subckt ct_div ck ckb i ib q qb vdd vss
* master, transparent while ck is high
xmaster qb q ck ckb i ib vdd vss ct_latch
* slave, transparent while ck is low
xslave i ib ckb ck q qb vdd vss ct_latch
.ends ct_div
