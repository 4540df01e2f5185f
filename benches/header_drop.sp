* header_drop: drop across the TIA pair's supply switch, en high
* A plain 1.6 mA current load stands for the TIA pair: the pair draws
* 1.27 mA at tt and 1.63 mA at fast (.op of the receiver); 1.6 mA is put
* on at every corner, so that the switch's highest resistance (slow) meets
* the highest current. pd sits at the TIA input's level (0.73 to 0.82 V)
* and the clamp is off.
.include $ROOT/cells/header.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 dc 0.75
iload vdd_tia 0 dc 1.6m
xdut en pd vdd vdd_tia 0 header

.control
set num_threads=1
op
let drop_mv = (v(vdd) - v(vdd_tia)) * 1e3
print drop_mv
.endc
.end
