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
L 4 -20 60 0 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=A dir=in}
T {A} 4 54 0 0 0.2 0.2 {}
L 4 60 -20 60 0 {}
B 5 57.5 -22.5 62.5 -17.5 {name=VDD dir=inout}
T {VDD} 50 4 0 0 0.2 0.2 {}
L 4 60 140 60 120 {}
B 5 57.5 137.5 62.5 142.5 {name=VSS dir=inout}
T {VSS} 50 104 0 0 0.2 0.2 {}
T {@symname} 0 146 0 0 0.25 0.25 {}
T {@name} 0 -36 0 0 0.25 0.25 {}
