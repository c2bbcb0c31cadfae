.subckt cutwake_bias A B
R1 A B 1k
.ends
