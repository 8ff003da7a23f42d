# test input for tests/test_xschem.py: one section of each model the tool sizes

[hv_p]
model = "sg13_hv_pmos"
w_finger_um = 9.94
l_um = 2.0
fingers = 32

[lv_n]
model = "sg13_lv_nmos"
w_finger_um = 0.15
l_um = 0.13
fingers = 3

[lv_p]
model = "sg13_lv_pmos"
w_finger_um = 2.5
l_um = 0.5
fingers = 1

[rz]
model = "rhigh"
ohm = 38520.0
w_um = 1.0
l_um = 26.03

[rs]
model = "rppd"
ohm = 300.0
w_um = 0.5
l_um = 1.152

[cout]
model = "cap_cmim"
farad = 1e-10
w_um = 30.0
l_um = 29.5
units = 75
