.title node with a negative resistance held by an outer loop
* G_p undoes R_a, so node a runs away unless G2 and G3 hold it
.param gm2=10m
R_a a 0 1k
C_a a 0 1n
G_p 0 a a 0 2m
G2 b 0 a 0 gm2
R_b b 0 1k
C_b b 0 10p
G3 0 a b 0 1m
