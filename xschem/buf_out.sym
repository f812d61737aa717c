v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 0 {}
L 4 -60 50 60 0 {}
L 4 -60 -50 -60 50 {}
L 4 0 -60 0 -25 {}
L 4 0 25 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -40 42 -40 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=IBIAS dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=HOLD dir=in}
T {@symname} -50 -70 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {+} -55 -28 0 0 0.2 0.2 {}
T {-} -55 12 0 0 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {INP} -78 -32 0 0 0.15 0.15 {}
T {INN} -78 8 0 0 0.15 0.15 {}
T {OUT} 62 -12 0 0 0.15 0.15 {}
T {IBIAS} -75 62 0 0 0.15 0.15 {}
L 4 40 20 40 60 {}
T {HOLD} 45 62 0 0 0.15 0.15 {}
