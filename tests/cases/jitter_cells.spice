* two-level hierarchy for the node check of the jitter bench
.include jitter_cells_leaf.spice

.subckt top in out vdd vss
xbuf in mid vdd vss leaf
xlast mid out vdd vss leaf w=2u
.ends top
