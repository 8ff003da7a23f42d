.title non-inverting stage, a transconductor into R_o with the divider R1 R2
V1 in 0 1
G1 0 out in fb 1m
R_o out 0 1meg
R1 out fb 30k
R2 fb 0 10k
