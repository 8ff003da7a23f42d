* stand-in of the regulator for the startup bench's measures, written for tests/test_ldo_startup.py: VOUT follows
* the source Vwave, whose points the test fills in; IBIAS and FB have resistors so that the bench solves
.subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA
Vwave VOUT VSS pwl({wave})
Ribias IBIAS VSS 1k
Rfb FB VSS 1meg
.ends
.subckt ldo_pass VDD SNS G VOUT REP VSS
.ends
