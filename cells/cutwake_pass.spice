.subckt cutwake_pass A B
R1 A B 1k
.ends
