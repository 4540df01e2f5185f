* tia_pair, extracted by Magic
.subckt tia_pair a b
.ends tia_pair
