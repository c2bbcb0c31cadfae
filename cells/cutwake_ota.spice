.subckt cutwake_ota A B
R1 A B 1k
.ends
