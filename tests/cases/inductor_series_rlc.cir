.title series R-L-C driven by a voltage source
.param ind=10n res=50
V1 in 0 ac 1
R1 in a res
L1 a b ind
C1 b 0 1p
.end
