v {xschem version=3.4.7 file_version=1.2
* celab13: generated from the cell's CDL by bin/celab schematic; regenerate it, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {celab_tap_1} 0 -160 0 0 0.6 0.6 {}
T {from celab_tap_1.cdl:
Its ptap ties the substrate to VSS and its ntap the NWell to VDD; the LVS
engines find nothing to compare, so the tap is proven by DRC (LU rules in
a row, checks/tap_reach.py), the template check and its DC bench.} 0 -110 0 0 0.25 0.25 {layer=8}
C {iopin.sym} 80 100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 80 140 0 0 {name=p2 lab=VSS}
