* tia_pair: schematic copy
.subckt tia_pair a b
.ends tia_pair
