v {xschem version=3.4.8RC file_version=1.3}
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
B 5 -102.5 -62.5 -97.5 -57.5 {name=CODE0 dir=in}
L 7 -100 -60 -80 -60 {}
T {CODE0} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=CODE1 dir=in}
L 7 -100 -40 -80 -40 {}
T {CODE1} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CODE2 dir=in}
L 7 -100 -20 -80 -20 {}
T {CODE2} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CODE3 dir=in}
L 7 -100 0 -80 0 {}
T {CODE3} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=RAMP_HI dir=in}
L 7 -100 20 -80 20 {}
T {RAMP_HI} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VIN dir=inout}
L 7 80 -60 100 -60 {}
T {VIN} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VSS dir=inout}
L 7 80 -40 100 -40 {}
T {VSS} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SENSE dir=inout}
L 7 80 -20 100 -20 {}
T {SENSE} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=REF dir=out}
L 7 80 0 100 0 {}
T {REF} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IREF dir=in}
L 7 -100 40 -80 40 {}
T {IREF} -75 34 0 0 0.2 0.2 {}
T {@symname} -40 -105 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
