* a subcircuit opened inside another
.subckt outer A B
.subckt inner C D
R1 C D 1k
.ends
.ends
