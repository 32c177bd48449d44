* stage 1's wiring where stage 1 is extracted: its netlist holds the wiring already
.subckt stage1_wiring tp1 tpl st sum1p sum1n
.ends
