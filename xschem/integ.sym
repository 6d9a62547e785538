v {xschem version=3.4.7 file_version=1.2
* integ symbol: written by python3 -m batlad.xschem from design/lpf3.json; do not edit.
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
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 -100 0 -80 {}
T {VDD} 4 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 0 100 0 80 {}
T {VSS} 4 64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
L 4 100 -20 80 -20 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 100 20 80 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
L 4 -100 40 -80 40 {}
T {IBIAS} -75 34 0 0 0.2 0.2 {}
T {@symname} -70 -74 0 0 0.3 0.3 {}
T {@name} 84 -104 0 0 0.2 0.2 {}
