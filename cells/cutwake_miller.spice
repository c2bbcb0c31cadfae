.subckt cutwake_miller A B
R1 A B 1k
.ends
