* photodiode: junction j behind its series resistance; cathode on pd
* The bench draws the photocurrent out of j.
.subckt photodiode pd j vss cd=2p
rs pd j 50
cj j vss {cd}
rsh j vss 1g
* junction: clamps j near -0.6 V when the photocurrent outruns the TIA
dj vss j photojunction
.ends photodiode

* About 0.1 mm^2 of silicon, 2 pF at a 5 um depletion width. A saturation
* current density near 1e-10 A/cm^2 gives is = 1e-13 A and 0.6 V at 1 mA.
* cjo = 0: the junction's capacitance is cj above.
.model photojunction d is=1e-13 n=1 cjo=0
