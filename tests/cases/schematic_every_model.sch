v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test input for tests/test_xschem.py: one instance of each model the tool sizes} -120 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mhp
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
sizing=hv_p
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mln
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
sizing=lv_n
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mlp
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
sizing=lv_p
}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=Rhigh
w=1e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
sizing=rz
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=Rppd
w=1e-6
l=1e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
sizing=rs
}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=Cout
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X
sizing=cout
}
