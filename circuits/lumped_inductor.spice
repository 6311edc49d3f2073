* Q = 10 at 4 GHz, series loss only
.subckt lumped_inductor p n l=1n
L1 p mid {l}
R1 mid n {2.5132741e9*l}
.ends lumped_inductor
