* stand-in of the regulator for the psrr bench's measures, written for tests/test_ldo_benches.py: VOUT is VDD
* times {gain} through a low-pass of 16 MHz (3.01 dB down there), and AID and QB take the levels the test sets
.subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA
Egain SCALED VSS VDD VSS {gain}
Rpole SCALED POLE 1k
Cpole POLE VSS 9.947p
Ebuffer VOUT VSS POLE VSS 1
Vaid AID VSS {aid}
Vqb QB VSS {qb}
Ribias IBIAS VSS 1k
Rfb FB VSS 1meg
Rx X VSS 1meg
Rg G VSS 1meg
.ends
.subckt ldo_pass VDD SNS G VOUT REP VSS
.ends
