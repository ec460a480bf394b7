v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=PHI_AZ dir=in}
L 7 -100 -40 -80 -40 {}
T {PHI_AZ} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=PHI_AMP dir=in}
L 7 -100 -20 -80 -20 {}
T {PHI_AMP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IB dir=in}
L 7 -100 0 -80 0 {}
T {IB} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VIN dir=inout}
L 7 80 -40 100 -40 {}
T {VIN} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VSS dir=inout}
L 7 80 -20 100 -20 {}
T {VSS} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCORE dir=in}
L 7 -100 20 -80 20 {}
T {VCORE} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREP dir=inout}
L 7 80 0 100 0 {}
T {VREP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SENSE dir=out}
L 7 80 20 100 20 {}
T {SENSE} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREP_SENSE dir=in}
L 7 -100 40 -80 40 {}
T {VREP_SENSE} -75 34 0 0 0.2 0.2 {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}
