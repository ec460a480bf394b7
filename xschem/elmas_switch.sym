v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GATE dir=in}
L 7 -100 -30 -80 -30 {}
T {GATE} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VIN dir=inout}
L 7 80 -30 100 -30 {}
T {VIN} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VCORE dir=inout}
L 7 80 -10 100 -10 {}
T {VCORE} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VREP dir=inout}
L 7 80 10 100 10 {}
T {VREP} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VCORE_SENSE dir=inout}
L 7 80 30 100 30 {}
T {VCORE_SENSE} 75 24 0 1 0.2 0.2 {}
T {@symname} -40 -75 0 0 0.25 0.25 {}
T {@name} -40 55 0 0 0.2 0.2 {}
