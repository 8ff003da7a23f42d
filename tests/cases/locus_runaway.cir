.title RC node with a positive-feedback transconductance
* the closed-loop pole (gx - 1/R_a)/C_a crosses into the right half-plane at gx = 1 mS
.param gx=0.1m unused=1
R_a a 0 1k
C_a a 0 1n
G_x 0 a a 0 gx
