* stand-in of the regulator for the short, release, loadstep and linestep benches' measures, written for
* tests/test_ldo_benches.py: VOUT follows {vout}, the supply current {supply} (A), QB {qb}, and XMdump, a diode fed
* by {dump} (A), carries exactly that current; AID is low
.subckt ldo VDD VSS VREF IBIAS VOUT SENSE FB FBA
Vwave WAVE VSS pwl({vout})
Ewave VOUT VSS WAVE VSS 1
Isupply VDD VSS pwl({supply})
Vqb QB VSS pwl({qb})
Vaid AID VSS 0
Idump VDD DUMP pwl({dump})
XMdump DUMP DUMP VSS VSS sg13_hv_nmos w=10u l=1u ng=1
Ribias IBIAS VSS 1k
Rfb FB VSS 1meg
Rx X VSS 1meg
Rg G VSS 1meg
.ends
.subckt ldo_pass VDD SNS G VOUT REP VSS
.ends
