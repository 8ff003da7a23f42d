v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {test input for tests/test_xschem.py: pass device, replica and sense resistor} -120 -300 0 0 0.3 0.3 {}
N 20 -200 20 -150 {lab=VDD}
N 20 -90 20 -30 {lab=SNS}
N 20 30 20 60 {lab=VOUT}
C {sg13g2_pr/rsil.sym} 20 -120 0 0 {name=Rsense
w=1e-6
l=1e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
sizing=sense
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mpass
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=pass
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mreplica
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
sizing=replica
}
C {sg13g2_pr/annotate_fet_params.sym} 300 -200 0 0 {name=annot1 ref=Mpass}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
