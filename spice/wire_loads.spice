* Estimated wire loads, one subcircuit per block, placed by the top level only.
* A drawn block has none here, because its extracted netlist carries its own
* wiring (ct_drivers from its inputs p0 to p3 on).

* ck and ckb across the divider, about 60 um each
.subckt wl_rx ck ckb vss
cck ck vss 10f
cckb ckb vss 10f
.ends wl_rx

* latch outputs to the other latch and two gates, about 60 um each across
* the larger latches and gates
.subckt wl_div i ib q qb vss
ci i vss 12f
cib ib vss 12f
cq q vss 12f
cqb qb vss 12f
.ends wl_div

* gate outputs to the chain inputs, about 50 um each
.subckt wl_comb p0 p1 p2 p3 vss
cp0 p0 vss 10f
cp1 p1 vss 10f
cp2 p2 vss 10f
cp3 p3 vss 10f
.ends wl_comb
