v {xschem version=3.4.7 file_version=1.3
* ldo: the regulator, 3.0 to 3.6 V in, 1.20 V out, 0 to 5 mA
* port order: VDD VSS VREF IBIAS VOUT SENSE FB FBA
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREF dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=IBIAS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=SENSE dir=in}
B 5 97.5 37.5 102.5 42.5 {name=FB dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=FBA dir=in}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {VREF} -75 -45 0 0 0.2 0.2 {}
T {IBIAS} -75 -5 0 0 0.2 0.2 {}
T {FBA} -75 35 0 0 0.2 0.2 {}
T {VOUT} 75 -45 0 1 0.2 0.2 {}
T {SENSE} 75 -5 0 1 0.2 0.2 {}
T {FB} 75 35 0 1 0.2 0.2 {}
T {@symname} -75 -120 0 0 0.25 0.25 {}
T {@name} -75 85 0 0 0.2 0.2 {}
