* stand-in of the regulator for the short, release, loadstep and linestep benches' measures, written for
* tests/test_ldo_benches.py: VOUT follows {vout}, the supply current {supply} (A), QB {qb}, and XMdump, its drain
* on VOUT and its gate DOUT servoed, carries {dump} (A), so that the bench's replica on DOUT reads it; AID is low
.subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA
Vwave WAVE VSS pwl({vout})
Ewave VOUT VSS WAVE VSS 1
Isupply VDD VSS pwl({supply})
Vqb QB VSS pwl({qb})
Vaid AID VSS 0
Vtarget TARGET VSS pwl({dump})
Eforce FORCE VSS VOUT VSS 1
Vsense FORCE DSENSE 0
XMdump DSENSE DOUT VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4
Bservo VSS DOUT I=10*(v(TARGET) - i(Vsense))
Cservo DOUT VSS 1p
Ribias IBIAS VSS 1k
Rfb FB VSS 1meg
Rx X VSS 1meg
Rg G VSS 1meg
.ends
.subckt ldo_pass VDD SNS G VOUT REP VSS
.ends
