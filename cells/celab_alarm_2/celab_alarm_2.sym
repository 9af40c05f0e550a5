v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 0 120 0 {}
L 4 120 0 120 120 {}
L 4 120 120 0 120 {}
L 4 0 120 0 0 {}
L 4 140 40 120 40 {}
B 5 137.5 37.5 142.5 42.5 {name=Q dir=out}
T {Q} 116 34 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
B 5 137.5 77.5 142.5 82.5 {name=Q_N dir=out}
T {Q_N} 116 74 0 1 0.2 0.2 {}
L 4 -20 40 0 40 {}
B 5 -22.5 37.5 -17.5 42.5 {name=RESET_B dir=in}
T {RESET_B} 4 34 0 0 0.2 0.2 {}
L 4 -20 80 0 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=SET_B dir=in}
T {SET_B} 4 74 0 0 0.2 0.2 {}
L 4 60 -20 60 0 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
T {VDD} 50 4 0 0 0.2 0.2 {}
L 4 60 140 60 120 {}
B 5 57.5 137.5 62.5 142.5 {name=VSS dir=inout}
T {VSS} 50 104 0 0 0.2 0.2 {}
T {@symname} 0 146 0 0 0.25 0.25 {}
T {@name} 0 -36 0 0 0.25 0.25 {}
