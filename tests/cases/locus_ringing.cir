.title three-pole loop whose pair leaves through the imaginary axis
.param gain=10
V1 in 0 0
E1 b 0 in c gain
R_b b x 1k
C_x x 0 159.155n
R_x x y 1k
C_y y 0 159.155n
R_y y z 1k
C_z z 0 159.155n
E2 c 0 z 0 1
