* Estimated wire loads, one subcircuit per block, placed by the top level only.
* A block that is drawn loses its instance here, except ct_drivers: its
* schematic keeps these loads wherever it is simulated.

* ck and ckb across the divider, about 60 um each
.subckt wl_rx ck ckb vss
cck ck vss 10f
cckb ckb vss 10f
.ends wl_rx

* latch outputs to the other latch and two gates, about 40 um each
.subckt wl_div i ib q qb vss
ci i vss 8f
cib ib vss 8f
cq q vss 8f
cqb qb vss 8f
.ends wl_div

* gate outputs to the chain inputs, about 50 um each
.subckt wl_comb p0 p1 p2 p3 vss
cp0 p0 vss 10f
cp1 p1 vss 10f
cp2 p2 vss 10f
cp3 p3 vss 10f
.ends wl_comb

* gate straps joining each path's two halves, and the rf spine between the rows
.subckt wl_drivers g0 g1 g2 g3 rf vss
cg0 g0 vss 20f
cg1 g1 vss 20f
cg2 g2 vss 20f
cg3 g3 vss 20f
crf rf vss 150f
.ends wl_drivers
