.subckt cutwake_guard A B
R1 A B 1k
.ends
