v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 97.5 -52.5 102.5 -47.5 {name=VIN dir=inout}
L 7 80 -50 100 -50 {}
T {VIN} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VSS dir=inout}
L 7 80 -30 100 -30 {}
T {VSS} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=IB_SA dir=out}
L 7 80 -10 100 -10 {}
T {IB_SA} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=IB_CMP dir=out}
L 7 80 10 100 10 {}
T {IB_CMP} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=IB_GD dir=out}
L 7 80 30 100 30 {}
T {IB_GD} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
