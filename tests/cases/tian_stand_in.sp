.subckt lag in out hz=1
E1 a 0 in 0 1
R1 a out 1k
C1 out 0 {{1/(6.283185307179586*1e3*hz)}}
.ends

* the buffer's gain cancels the divider's loss, so that the stage is one at DC
.subckt lead in out zero_hz=1 pole_hz=2
E1 a 0 in 0 {{pole_hz/zero_hz}}
R1 a out {{1e3*(pole_hz/zero_hz - 1)}}
C1 a out {{1/(6.283185307179586*1e3*(pole_hz/zero_hz - 1)*zero_hz)}}
R2 out 0 1k
.ends

.subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA
R1 SENSE FB 100k
R2 FB VSS 100k
Rbias IBIAS VSS 100k
Ein X VSS VREF FBA {gain}
{stages}
Eout D VSS G VSS 1
Rout D VOUT 1k
.ends
