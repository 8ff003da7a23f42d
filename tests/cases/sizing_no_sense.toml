# test input for tests/test_xschem.py: section [sense] missing

[pass]
model = "sg13_hv_nmos"
w_finger_um = 10.0
l_um = 0.45
fingers = 100

[replica]
model = "sg13_hv_nmos"
w_finger_um = 1.0
l_um = 0.45
fingers = 1
