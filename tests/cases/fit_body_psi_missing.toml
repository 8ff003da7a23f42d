corner = "ss_cold"
process = "ss"
temp = -40
res = "wcs"
cap = "wcs"

[passive]
rhigh = 1.454097
rsil = 0.901295
rppd = 1.089099
cap_cmim = 1.099214

[sg13_hv_nmos]

[[sg13_hv_nmos.drain]]
vds = 0.6
theta = 1.8597703889474617e-21
e_crit = 6010716.066179525

[[sg13_hv_nmos.drain.length]]
l_um = 0.45
n = 1.323671541625595
i0 = 2.2576734534869352e-07
val_weak = 3097240.537374554
val_strong = 15452889.117741726
val_ic = 22.279201675076624
val_slope = 0.5247555983519864
val_triode = 1.8632825929581822
val_body_weak = 0.7130136067495916
val_body_strong = 0.8158210034906408
cgs_weak = 4.116105696956112e-10
cgs_strong = 9.941037155639194e-10
cgs_triode = 2.0498739450019763e-09
cgd_weak = 3.795635731893982e-10
cgd_strong = 3.634316020090149e-10
cgd_triode = 4.157133868702552e-10
cgb_weak = 3.184412024708537e-10
cgb_strong = 2.043340219748486e-10
cgb_triode = 1.4399990351121607e-19
cap_ic = 0.37562094136506524
cap_slope = 1.2430043445569854
triode_beta = 2.316704145345879e-05
triode_slope = 0.5665682337038558
cgs_edge = 1.2035999999999978e-10
cgd_edge = 1.2035999999999999e-10
cgb_edge = 0.0

[[sg13_hv_nmos.drain]]
vds = 1.2
theta = 1.1021677566194286e-25
e_crit = 10329358.110080797

[[sg13_hv_nmos.drain.length]]
l_um = 0.45
n = 1.317098847386874
i0 = 2.2736186722191929e-07
val_weak = 2765785.7628016677
val_strong = 41377895.345571816
val_ic = 22.279201675076624
val_slope = 0.5247555983519864
val_triode = 1.8632825929581822
val_body_weak = 0.7130136067495916
val_body_strong = 0.8158210034906408
cgs_weak = 3.7454182203055425e-10
cgs_strong = 1.2836575796608593e-09
cgs_triode = 2.0498739450019763e-09
cgd_weak = 3.6779319591056326e-10
cgd_strong = 3.385987499457969e-10
cgd_triode = 4.157133868702552e-10
cgb_weak = 3.2534227369759594e-10
cgb_strong = 1.5330766544893067e-10
cgb_triode = 1.4399990351121607e-19
cap_ic = 0.6379634373208649
cap_slope = 0.7992038963534707
triode_beta = 2.316704145345879e-05
triode_slope = 0.5665682337038558
cgs_edge = 1.2035999999999993e-10
cgd_edge = 1.2035999999999999e-10
cgb_edge = 0.0

[sg13_hv_nmos.body]
vsb_max = 1.2

[[sg13_hv_nmos.body.length]]
l_um = 0.45

[sg13_hv_nmos.junction]
end = 3.5107651539698055e-10
shared = 3.719226025200477e-10
phi = 0.8124132775362727
m = 0.2560816973553715
v_max = 3.6
