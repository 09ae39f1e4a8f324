* the cells of a bench
.include "routed_small.spice"
