v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VDD dir=inout}
L 7 -120 -60 -100 -60 {}
T {VDD} -95 -66 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VSS dir=inout}
L 7 -120 60 -100 60 {}
T {VSS} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VREF dir=out}
L 7 120 -60 100 -60 {}
T {VREF} 95 -66 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=IBREF dir=inout}
L 7 120 0 100 0 {}
T {IBREF} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=IBOUT dir=inout}
L 7 120 60 100 60 {}
T {IBOUT} 95 54 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=HOLD dir=out}
L 7 120 -40 100 -40 {}
T {HOLD} 95 -46 0 1 0.2 0.2 {}
T {@symname} -40 -110 0 0 0.3 0.3 {}
T {@name} -40 90 0 0 0.2 0.2 {}
