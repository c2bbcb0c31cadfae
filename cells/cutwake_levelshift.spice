.subckt cutwake_levelshift A B
R1 A B 1k
.ends
