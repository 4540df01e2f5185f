* photodiode: junction j behind its series resistance; cathode on pd
* The bench draws the photocurrent out of j.
.subckt photodiode pd j vss cd=2p
rs pd j 50
cj j vss {cd}
rsh j vss 1g
.ends photodiode
