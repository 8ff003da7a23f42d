.title two-stage Miller amplifier in unity feedback
* opened at the second stage G2 the Miller capacitor closes a positive loop round G1
V1 in 0 1
G1 a 0 in out 100u
R_a a 0 1M
C_a a 0 100f
G2 out 0 a 0 1m
R_o out 0 100k
C_o out 0 10p
C_c a out 2p
