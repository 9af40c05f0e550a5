* celab_tap_1 -- reference schematic (hand-written): a tap has no devices.
* Its ptap ties the substrate to VSS and its ntap the NWell to VDD; the LVS
* engines find nothing to compare, so the tap is proven by DRC (LU rules in
* a row, checks/tap_reach.py), the template check and its DC bench.
.SUBCKT celab_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
