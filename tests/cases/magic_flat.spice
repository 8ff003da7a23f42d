* a hand-written stand-in of Magic's flat ngspice output, for tests/test_reduce_netlist.py

X0 VOUT VSS cap_cmim l=29.94u w=29.94u
X1 VOUT VSS cap_cmim l=29.94u w=29.94u
X2 SENSE ldo_divider_0/CP cap_cmim l=29.27u w=29.27u
X3 SENSE ldo_divider_0/CP cap_cmim l=29.27u w=29.27u
X4 SENSE ldo_divider_0/CP cap_cmim l=29.27u w=29.27u
X5 ldo_core_0/QB ldo_core_0/Q VSS VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u
X6 ldo_core_0/m1_10_20# IBIAS VDD VDD sg13_hv_pmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=2u M=3
X7 FB ldo_aid_0/AIDB ldo_aid_0/FBH VSS sg13_hv_nmos w=10u l=0.45u M=2
X8 ldo_aid_0/FBH FBA VREF VSS sg13_hv_nmos w=1u l=1u
X9 SENSE FB VSS rhigh l=33.78u w=1u
X10 G X VSS rhigh l=1u w=4.94u
X11 ldo_core_0/FBH X VSS VSS sg13_hv_nmos w=1u l=1u
C0 ldo_core_0/QB VSS 12.5f
C1 ldo_aid_0/FBH ldo_core_0/FBH 1.2f
C2 VOUT VDD 3f
C3 ldo_core_0/Rs/a_n494_n100# X 2.5f
