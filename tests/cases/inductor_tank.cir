.title parallel L-C tank loaded by a resistor, driven by a current source
I1 0 t ac 1
L1 t 0 1u
C1 t 0 1n
R1 t 0 100
.end
