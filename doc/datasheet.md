# RegainLift datasheet

RegainLift is a 50 Mb/s infrared receiver for the data port of a SKY130
microcontroller: photodiode current in, a CMOS bit stream rxd out, with the
analog front end's differential voltage outp - outn brought out beside it.
It removes up to 100 uA of ambient light at the photodiode pin, holds rxd
low in the dark, and has a power-down pin en. It runs from one 1.62 to
1.98 V supply over -40 to 85 C. Every figure here is from simulation of
schematic transistors, with the TIA pair extracted from its layout where
marked; nothing has been built.

## Contents of the IP

- **Main TIA**, a level-shifting shunt-feedback stage: an nfet_01v8 input
  device M1 (80/0.15 um) with an equal cascode, a load R_D of about 2 kohm
  and a 12.2 kohm feedback resistor R_F, both res_high_po. A cascoded
  pfet_01v8_lvt source injects a constant I_b of 20 uA into the input end
  of R_F, so the TIA output sits I_b * R_F (about 245 mV) below M1's gate. This leaves room for a larger
  drop on R_D, and with it a higher open-loop gain at 1.62 V, and keeps the
  post-amplifier's PMOS pair and tail saturated.
- **Dummy TIA**, identical to the main one, its input loaded by a 2 pF MIM
  replica of the photodiode. Its output is the reference for the
  single-ended to differential conversion.
- **Post-amplifier**, a pfet_01v8_lvt differential pair with resistor loads,
  gain about 3.2, between the two TIA outputs.
- **Buffers**, two pfet_01v8_lvt source followers, gain about 0.9, one on
  each output, each sized to drive 0.5 pF.
- **Bias bank**, fed by the reference current on `iref`: the I_b gate and
  cascode gate, the cascode gate vcn of M1 (a replica that follows M1's
  current over supply, process and temperature), the gate of the
  post-amplifier's tail and the buffers' sources, and the NMOS rail vbn
  from which the la and the loop copy their currents.

- **Offset-cancellation loop (dcloop)**, which also removes ambient light.
  It senses the la's first stage, integrates on a 20 pF MIM hung from the
  I_b gate, and drives a fine injector (a copy of a 2 uA pedestal, for the
  dark offsets) and a coarse injector (off below about 4.5 uA, for ambient
  light) from vdd into pd; the pedestal goes into the dummy TIA. A
  transconductor of ~30 nS tracks; a second of ~9 uS acquires for about
  12 us after power-up, after en rises, and after a large lasting error, and
  fades out at the end so that vc keeps the mean of the data. The timer
  never ends acquisition while vdd is under about 1.5 V (bandgap-referenced
  detector) or the bias is not up.
- **Limiting amplifier (la)**: four degenerated, resistor-loaded
  differential stages on an nfet_01v8 input pair, gate capacitors that set
  four near-equal poles as the chain's band limit, a differential-to-CMOS
  OTA and an inverter driving rxd. A signal detector, an AC-coupled
  rectifier on stage 3 with a comparator whose threshold halves once it has
  asserted, gates rxd without touching the decision path.
- **Header**: a pfet_01v8_hvt switch (1000/0.15 um) from vdd to the TIA
  pair's supply, open while en is low, 4.8 to 5.6 mV across it at the pair's
  full current, and a clamp of pd to vss while en is low.
- **Power-down** in the bias bank: with en low a transmission gate cuts
  iref, and every PMOS gate goes to vdd and every NMOS gate to vss; the la
  holds rxd low and the loop's timer is reset.

The TIA pair (main and dummy TIA with the MIM replica) is drawn and
extracted. The header, bias bank, post-amplifier, buffers, la and loop
exist as schematics; they are not laid out.

```
                 +--------+ vdd_tia
      en o------>| header |--------+
                 +--------+        v
   pd o--------------+-------+------------+    +-----------+     +--------+
   photodiode        |       | tia_pair   |--->|  postamp  |---->| buffer |--+--o outp
   cathode           |       | main TIA   |    |  gain ~3  |     +--------+  |
                     |       | dummy TIA  |--->|           |---->| buffer |--|--o outn
                     |       | + 2 pF MIM |    +-----------+     +--------+  |  |
                     |       +------------+                                   |  |
                     |  inj     ^ in_d (pedestal)     s1_p, s1_n   +--------v--v---+
                     +------+   |           +-----------------------|  la           |---o rxd
                            |   |           |                      |  4 stages,    |
                        +---+---+-----------v---+                  |  detector     |
                        | dcloop: integrator,   |                  +---------------+
                        | injectors, timer      |
                        +-----------------------+
                                 ^ vb_ib, vbn
   iref o---------------->+------+---------------------------------------------+
   20 uA sunk             | bias: I_b gates, vcn, vb_pa, vbn; en cuts it all   |
                          +----------------------------------------------------+
```

Light draws current out of `pd`, raises the main TIA's output, raises
outp - outn and takes rxd high.

## Pins

Top level: `.subckt regainlift pd outp outn rxd en iref vdd vss`.

| pin | direction | type | level |
|---|---|---|---|
| pd | input | analog, current | photodiode cathode, anode on vss. Held near M1's V_GS (about 0.73 to 0.82 V) while en is high, and near vss by the header's clamp while en is low. Signal current flows out of the pin; ambient light up to 100 uA DC is removed by the offset loop |
| outp, outn | output | analog, voltage | buffer outputs, 0.64 to 0.89 V dark over the corners; outp - outn rises with light. Each output is specified into 0.5 pF, which includes the la's input |
| rxd | output | CMOS, vdd levels | high while light is received; held low while the signal detector has not asserted and while en is low. Loaded in every bench by a kit sky130_fd_sc_hd__buf_1 input and 20 fF |
| en | input | CMOS, vdd levels | high: receiver on. Low: header open, reference path cut, every bias at its rail, rxd low, the loop's timer in reset. Buffered inside each block |
| iref | input | analog, bias current | 20 uA to be sunk from the pin; 0.61 V (slow) to 1.22 V (fast) |
| vdd | supply | power | 1.62 to 1.98 V |
| vss | supply | ground | 0 V; photodiode anode and substrate |

## Operating conditions

| quantity | min | typical | max | unit | note |
|---|---|---|---|---|---|
| supply, vdd | 1.62 | 1.8 | 1.98 | V | |
| temperature | -40 | 27 | 85 | C | |
| photodiode capacitance, pd to vss | 1 | 2 | 3 | pF | wiring included; 50 ohm series resistance in the bench model; the receiver's rows are at 2 pF |
| photocurrent, on level | 1 | 10 | 100 | uA | off level 0; 2 ns edges, NRZ; rxd rows at 1, 10 and 100 uA |
| ambient (DC) photocurrent | 0 | | 100 | uA | removed by the offset loop; the rows hold 10 uA of data on 100 uA |
| data rate | | 50 | | Mb/s | |
| reference current into the sink on iref | | 20 | | uA | every current of the IP follows it |
| en | | | | | CMOS at vdd levels; high for operation |
| load on each of outp, outn | | | 0.5 | pF | the la's input included; capacitive, to vss |
| load on rxd | | | | | one sky130_fd_sc_hd__buf_1 input and 20 fF in every bench |

The four corners of the specification, at which every figure below is
given:

| corner | transistors | vdd, V | temperature, C | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow | ss | 1.62 | -40 | high |
| slow_hot | ss | 1.62 | 85 | high |
| fast | ff | 1.98 | 85 | low |

## Results at the four corners

Every figure in this section was simulated with ngspice by `signoff sim` on 2026-12-23 and
read from the spec/values.csv and spec/table.md that each run leaves. Its
source column says what was simulated:

- **extracted**: the TIA pair extracted from its layout (capacitance only),
  the bias bank, post-amplifier and buffers on their schematics (signoff's
  own tables call this "met on the schematic", because some cells are
  schematic);
- **schematic**: every block on its schematic;
- **model**: the Verilog-A model.

| run | command | simulated |
|---|---|---|
| E | `signoff sim signoff/regainlift.toml ac noise loop prbs overload startup headroom --corner tt,slow,slow_hot,fast -j 2 --out build/datasheet/extracted` | extracted |
| S | `signoff sim signoff/regainlift.toml offset openloop openloop_noib supply headroom_tia --corner tt,slow,slow_hot,fast -j 2 -D core=schematic --out build/datasheet/schematic` | schematic |
| M | `signoff sim signoff/regainlift.toml model --corner tt,slow,slow_hot,fast -j 3` (also run by `make curves-model`) | model, fitted to the extracted blocks, against extracted |
| C | `make curves`; its ac run is `signoff sim signoff/regainlift.toml ac --corner tt,slow,slow_hot,fast --at cd=1p,2p,3p --out build/curves/ac -j 2` | extracted |

The specification judges offset, A0 and supply current on schematic
transistors, so run S gives them; the others come from run E or C. With
`--corner`, rows that the specification sets at one corner only (A0 and the
post-amplifier headroom at slow, the supply current at tt) are printed at
all four; the limit column names the corner where the limit applies.

| quantity | limit | tt | slow | slow_hot | fast | unit | source |
|---|---|---|---|---|---|---|---|
| differential transimpedance Z_T at 1 MHz, 2 pF | >= 82 | 90.3 | 91.5 | 91.6 | 88.3 | dBohm | extracted, run E |
| Z_T at 1 MHz, 1 pF and 3 pF | | 90.3, 90.3 | 91.5, 91.5 | 91.6, 91.6 | 88.3, 88.3 | dBohm | extracted, run C |
| -3 dB bandwidth, 2 pF | >= 35 | 113.8 | 113.6 | 94.4 | 105.1 | MHz | extracted, run E |
| -3 dB bandwidth, 1 pF | | 206.7 | 207.0 | 167.9 | 198.8 | MHz | extracted, run C |
| -3 dB bandwidth, 3 pF | | 71.8 | 71.5 | 60.4 | 66.0 | MHz | extracted, run C |
| peaking above Z_T at 1 MHz, 1 pF | | 0.41 | 0.54 | 0.49 | 0.12 | dB | extracted, run C |
| input noise, 100 kHz to 35 MHz, 2 pF, by .noise | <= 30 | 16.1 | 14.5 | 16.8 | 17.6 | nA rms | extracted, run E |
| TIA offset, main - dummy, mean - 3 sigma and mean + 3 sigma of 30 samples | within +-15 | -8.7, +7.6 | -9.3, +8.0 | -9.1, +7.8 | -8.6, +7.4 | mV | schematic, run S |
| output offset, outp - outn, dark: least and greatest of the same 30 samples; sigma | | -30.5, +15.8; 10.3 | -30.5, +16.1; 10.7 | -31.2, +16.4; 10.7 | -28.9, +14.3; 9.6 | mV | schematic, run S |
| open-loop gain A0 of the main TIA core | >= 10 at slow | 15.44 | 16.91 | 14.70 | 12.87 | V/V | schematic, run S |
| A0 with I_b off (record, gates nothing) | | 13.47 | 13.72 | 12.26 | 12.11 | V/V | schematic, run S |
| phase margin of the main loop, 1 pF and 3 pF | >= 50 | 64.7, 82.6 | 62.3, 81.3 | 64.3, 82.2 | 69.6, 85.4 | deg | extracted, run E |
| phase margin of the dummy loop, 1 pF and 3 pF benches | >= 50 | 75.6, 75.6 | 75.8, 75.8 | 77.2, 77.2 | 77.5, 77.5 | deg | extracted, run E |
| supply current, reference branch included | <= 5 at tt | 2.13 | 1.64 | 1.79 | 2.66 | mA | schematic, run S |
| inner eye, PRBS7 at 50 Mb/s, 0/10 uA, 2 pF | >= 80 | 292.4 | 298.3 | 335.0 | 244.0 | mV | extracted, run E |
| inner eye from the second bit after a 1 mA, 1 us burst | >= 80 | 292.4 | 298.3 | 335.0 | 244.0 | mV | extracted, run E |
| start-up: end of the supply ramp to both outputs within 5 mV of final | <= 10 | 5.34 | 5.32 | 5.37 | 5.35 | us | extracted, run E |
| post-amplifier pair and tail, least V_DS - V_DSsat, dark and at 10 uA | >= 0 at slow | 454 | 166 | 328 | 434 | mV | extracted, run E |
| TIA core, least V_DS - V_DSsat of M1, cascode and I_b stacks | >= 50 | 151 | 126 | 125 | 129 | mV | schematic, run S |
| follower sources and bench reference mirror, least V_DS - V_DSsat | >= 50 | 704 | 453 | 457 | 989 | mV | extracted, run E |
| model bandwidth less the transistors' (model_bw) | within +-10 | -1.70 | -1.80 | -2.06 | -1.48 | % | model against extracted, run M |
| inner eye of the model, noiseless, PRBS7 at 50 Mb/s, 0/10 uA, 2 pF (model_eye) | >= 80 | 286.0 | 294.0 | 326.6 | 239.9 | mV | model, run M |

The inner eye is the lowest sample of a sent one less the highest sample of
a sent zero, at the best sampling delay, from the 17th bit of two periods of
the sequence. The output offset line is the bench's second figure (vout_mv),
printed by run S beside the TIA offset; the specification sets no limit on
it. The stretch targets are met: bandwidth at tt 113.8 MHz (>= 45 MHz) and
noise at tt 16.1 nA rms (<= 24 nA rms).

## Curves

The PNGs in this section are generated files: `make curves` runs the three
`signoff sim` commands that make their records (run C) and then
`python3 doc/curves.py transistors build/curves doc`, which draws them. Each
picture's footer names the netlists that its run simulated, its bench and
its date. All three are from 2026-12-23, with the TIA pair extracted and the
other blocks on their schematics.

![Z_T against frequency](zt_frequency.png)

Differential transimpedance against frequency, one panel a corner, with a
1, 2 and 3 pF photodiode; the dashed line is the specification's 82 dBohm,
and the dots mark the -3 dB points, whose frequencies the legends give
(run C: `signoff sim signoff/regainlift.toml ac --corner
tt,slow,slow_hot,fast --at cd=1p,2p,3p --out build/curves/ac -j 2`). The
bandwidth falls roughly as 1/C_d: the input pole dominates.

![Noise density](noise_density.png)

Input-referred noise current density of the whole front end (both TIAs,
post-amplifier and buffers) at the four corners, 2 pF, over the
specification's band of 100 kHz to 35 MHz (run C: `signoff sim
signoff/regainlift.toml noise --corner tt,slow,slow_hot,fast --out
build/curves/noise -j 2`). M1's flicker noise lifts the low end, and the
input capacitance the high end.

![Eye at tt](eye_tt.png)

The output at tt folded over two unit intervals about the sampling instant
of the inner eye, from a PRBS7 record at 50 Mb/s, 0/10 uA, 2 pF, with the
first 16 bits left out; the red bars are the inner eye, 292 mV (run C:
`signoff sim signoff/regainlift.toml prbs --corner tt --out
build/curves/prbs -j 2`).

![Model against transistors](model_vs_transistors.png)

The Verilog-A model's Z_T against the transistors' at each corner, 2 pF,
both from the model bench's own ac runs, with the model's parameters fitted
to the extracted blocks at the same corner (run M, by `make curves-model`,
which then runs `python3 doc/curves.py model build/curves/model doc`). The
model's bandwidth is 1.5 to 2.1 % below the transistors'.

## Layout

![tia_pair layout](tia_pair_layout.png)

The TIA pair as drawn in Magic: the NMOS row of M1 and cascode fingers, the
resistor row of R_D and R_F units and the PMOS I_b rows, each in common
centroid between the two TIAs, and the 2 pF MIM replica on the right. The
cell's bounding box is 105.6 x 49.8 um (5254.7 um^2). It is DRC and LVS
clean, and extracted with capacitance (`signoff run
signoff/tia_pair.toml`, 2026-12-23; the layout notes, section Checks and
figures). The photodiode joins in_m at the cell's left edge. The other
blocks are not drawn, so no area is given for the whole IP.

## Integration notes

**Reference current.** Sink 20 uA from `iref` to vss, for example with an
NMOS mirror output: the benches use an nfet_01v8 pair of 4/1 um. The pin
sits between 0.61 V (slow) and 1.22 V (fast), so the sink must stay
saturated down to about 0.6 V; the bench mirror keeps at least 453 mV above
saturation (the follower sources and reference mirror row). I_b, and with
it the TIA's level shift, the post-amplifier tail and the buffer currents,
scale with this current: I_b is 19.3 to 20.5 uA over the corners for 20 uA
in (design notes, section Operating point). A 10 kohm resistor inside the bias bank filters the reference's noise
together with the I_b gates (corner near 4 MHz).

**Photodiode pin.** Connect the photodiode's cathode to `pd` and its anode
to vss. The pin holds the diode reverse biased by 0.73 to 0.82 V. Keep the
total capacitance on `pd`, diode and wiring, within 1 to 3 pF: the
bandwidth is about 207, 114 and 72 MHz at tt with 1, 2 and 3 pF, and the
main loop's phase margin is at least 62 deg at 1 pF and 81 deg at 3 pF. The dummy
TIA's replica is fixed at 2 pF. Keep the `pd` wire short and shielded from
the outputs: the drawn input wire adds only 6 fF, and any coupling from
outp or outn to pd is feedback that no bench here covers. After a
photocurrent burst of 1 mA for 1 us, the eye from the second bit on is
244 mV at worst, the same as without the burst; the bench photodiode's
junction clamps its node during the burst, and the first bit after it may
be lost.

**Ambient light.** The front end is DC coupled, so a DC photocurrent from
ambient light offsets the main TIA against the dummy and compresses the
post-amplifier. On the model fitted at each corner (doc/records.md, run R2
of `make records`, 2026-12-23), the 0/10 uA eye stays above 80 mV up to
10.6 uA of DC at slow and 15.2 uA at tt; the transistors at tt give 148 mV
at 10 uA and 10.7 mV at 25 uA. Keep the DC photocurrent below about 10 uA
with an optical filter, or remove it before the pin, until the
offset-cancellation loop is added.

**Sensitivity.** With the input noise of the noise bench (14.5 to
17.6 nA rms over the corners, extracted), an error rate of 1e-12 needs a
one level of 204 to 246 nA on the model (doc/records.md, run R2); the
model's eye grows up to a one level of 50 uA and stays open to 100 uA.

**Loads.** Each output is a PMOS source follower on about 190 uA at tt and
is specified into 0.5 pF to vss. The outputs are DC coupled, with a common
mode of about 0.64 to 0.89 V dark; a resistive load has not been simulated.

**Supply.** One supply, 1.62 to 1.98 V, 1.64 to 2.66 mA over the corners.
Supply rejection has not been measured; give the block a quiet analog
supply with its own decoupling, which the IP does not include.

**Start-up.** The bias bank has no start-up circuit of its own: the
reference current brings it up. The start-up bench ramps the supply over
1 us and over 100 us, with the reference rising with the supply or arriving
5 us after the ramp's end; in every case both outputs are within 5 mV of
their final values 5.4 us after the ramp's end at the latest, that is
within 0.4 us of the reference's arrival.

**Offset.** The TIA offset, main minus dummy, stays within +-9.3 mV (mean
+- 3 sigma), but at the outputs, after the post-amplifier and buffers, the
untrimmed differential offset spreads with a sigma of about 10 mV (-31 to
+16 mV over 30 samples), against an eye of 244 mV at worst. The stage
after the front end must remove it.

**Not included.** Offset cancellation (no DC-offset loop and no trim), the
limiting amplifier or comparator after the front end, power-down (there is
no enable pin, and removing the reference current is not a specified or
simulated off state), supply decoupling, and the photodiode itself. The bias bank,
post-amplifier and buffers are not yet laid out.

**Model.** A Verilog-A model of the front end (model/regainlift.va, pins
pd, outp, outn; `make model` compiles it with OpenVAF) is for system
simulation. It has no supply or reference pins: its parameters hold one
corner's operating point, and the model bench leaves the fitted card as
model_params.inc in its run folder (doc/model.md). Its bandwidth is within
2.1 % of the extracted transistors' and its input noise within 2 %; its
large-signal limits (M1 turning off, the post-amplifier's tail) are
estimates. It has no mismatch, so its offset is that of the symmetric
drawn pair, below 1 nV.
