* bias: schematic copy
.subckt bias a b
.ends bias
