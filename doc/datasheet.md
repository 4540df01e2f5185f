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
  One weak-inversion pair senses the la's first stage; its two sides
  source, through 1:83 mirrors, into the two plates of a 20 pF MIM that
  floats between vc and vr, and matched sinks that carry only the common
  mode, under a servo, hold the plates' mean at the I_b gate. The signal
  path thus has no turn-round, and track and acquisition share one null:
  acquisition raises the pair's tail from 1 to 10 uA and adds a slew path
  that conducts only beyond about +-0.3 V at s1. It runs for about 12 us
  after power-up, after en rises, after a large lasting error (during which
  it does not fade), and when the signal detector has been high for about
  1.2 us, the start of a frame; it fades out at the end so that the
  plates keep the mean of the data. The timer never ends acquisition while
  vdd is under about 1.5 V (bandgap-referenced detector) or the bias is not
  up, and holds the plates at the bias for ~2 us after the bias is up.
- **Injector**, the loop's output into pd. Two OTAs put the voltage across
  C_int onto an 18.6 kohm res_high_po; the control current feeds a fine
  output (strong inversion, up to about 5 uA, the dark balance) and a
  coarse one (pfet_01v8, the overflow, up to 100 uA of ambient light) at
  equal ratios of 10, so the loop's gain does not follow the light. The
  2 uA pedestal into the dummy TIA is the fine output's twin, behind a twin
  of its two-pole low-pass (about 60 kHz in track, 0.7 MHz in acquisition).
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
extracted. The header, bias bank, post-amplifier, buffers, la, loop and
injector exist as schematics; they are not laid out.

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

Every figure in this section was simulated with ngspice and read from the
spec/values.csv that each run leaves. Runs E and S are the sign-off runs of
`.ci/run` on a clean clone of commit 24ced5a (2026-12-24); a clean-clone CI
of commit 1ec542e gave the same figures and those of the rows added since
(10 uA on 300 uA of DC, the burst record). The rows whose benches run through the
offset loop's acquisition logic were rerun once its error inverter was
mended (runs E2 and S2):

| run | command | simulated |
|---|---|---|
| E | `signoff run signoff/regainlift.toml` | the TIA pair extracted from its layout (capacitance only), every other block on its schematic |
| S | `signoff run signoff/regainlift.toml -D core=schematic` | every block on its schematic |
| la | `make records-la-reset`, outside CI | the la and the bias bank alone on their schematics, ideal inputs; the end-of-frame reset rows only (2026-12-23, before the reset's hold past acquisition, which does not move these two figures) |
| F | `make records-frames`, outside CI | as run E; 1 uA frames from the dark under 50 mV of vdd ripple (2026-12-24) |
| E2, S2 | `signoff sim signoff/regainlift.toml BENCH --corner ...`, with `-D core=schematic` for S2 (2026-12-25) | as runs E and S, the row's bench alone, once the offset loop's error inverter was mended; the rows whose benches run through the loop's acquisition logic |

Each run prints the rows it holds; where the specification sets a row at
one corner only, the other corners are blank. Mismatch rows give the mean
less and plus three sigma of 30 samples; the samples' draws follow the
devices' order in the netlist, so a change to any block redraws them.

| quantity | limit | tt | slow | slow_hot | fast | unit | run |
|---|---|---|---|---|---|---|---|
| differential transimpedance Z_T at 1 MHz, 2 pF | >= 82 | 90.35 | 91.59 | 91.60 | 88.32 | dBohm | E |
| -3 dB bandwidth, 2 pF | >= 35 | 111.8 | 112.2 | 92.8 | 101.7 | MHz | E |
| -3 dB bandwidth, 2 pF, pair on its schematic | >= 35 | 103.8 | 103.8 | 87.4 | 95.3 | MHz | S |
| input noise, 100 kHz to 35 MHz, 2 pF, by .noise | <= 30 | 16.35 | 14.75 | 17.02 | 17.92 | nA rms | E |
| TIA offset, main - dummy, as the loop leaves it | within +-15 | -6.1, +5.7 | -5.7, +5.3 | -6.3, +6.0 | -6.5, +6.3 | mV | E |
| TIA offset, main - dummy, pair on its schematic | within +-15 | -6.4, +5.8 | -6.2, +5.6 | -6.6, +6.0 | -6.8, +6.1 | mV | S |
| TIA offset with the loop left out (record) | | -9.1, +9.0 | | | | mV | S |
| open-loop gain A0 of the main TIA core | >= 10 at slow | | 17.04 | | | V/V | E |
| phase margin of the main loop, 1 pF and 3 pF | >= 50 | 64.9, 82.5 | 62.4, 81.1 | 64.5, 82.1 | 69.9, 85.4 | deg | E |
| phase margin of the dummy loop, 1 pF | >= 50 | 75.5 | 75.5 | 77.1 | 77.6 | deg | E |
| supply current of the whole receiver, en high | <= 5 (aim 3) at tt | 2.66 | | | | mA | E2, S2 |
| inner eye, PRBS7 at 50 Mb/s, 0/10 uA, 2 pF, settled loop | >= 80 | 312.0 | 352.9 | 361.9 | 248.0 | mV | E |
| inner eye after a 1 mA, 1 us burst | >= 80 | 314.9 | 355.7 | 363.1 | 248.2 | mV | E |
| inner eye, 10 uA on 100 uA of DC | >= 80 | 258.8 | 286.4 | 307.6 | 232.2 | mV | E |
| inner eye, 10 uA on 300 uA of DC (tt) | >= 80 | **11.8, unmet** | | | | mV | E |
| start-up in the dark, both ramps and the late reference | <= 10 | 9.57 | **12.26, unmet** | 8.44 | 6.30 | us | E2 |
| start-up in the dark, pair on its schematic | <= 10 | 9.56 | **12.24, unmet** | 8.59 | 6.30 | us | S2 |
| start-up under 100 uA of ambient light, 1 us ramp, reference with the supply | <= 100 | 47.0 | 41.2 | 63.8 | 26.6 | us | S2 |
| post-amplifier pair and tail, least V_DS - V_DSsat | >= 0 at slow | | 211 | | | mV | E |
| TIA core, least V_DS - V_DSsat, header in place | >= 50 | 149 | 124 | 107 | 112 | mV | S |
| follower sources and reference mirror | >= 50 | 724 | 456 | 504 | 999 | mV | E |
| f_HP, low -3 dB corner of Z_T, worse of dark and 100 uA | <= 50 | 11.90 | 11.79 | 8.19 | 10.72 | kHz | E |
| offset loop phase margin, least of track and acquire at 0, 5, 30 and 100 uA | >= 45 | 50.6 | 52.5 | 57.0 | 54.2 | deg | E |
| acquire crossing at 100 uA over the dark's (record) | aim 3 | 1.003 | 1.011 | 0.895 | 1.000 | | E |
| residual offset outp - outn, 30 samples | within +-2 | -1.57, +1.51 | | | | mV | E |
| offset outp - outn with the loop held in acquisition, 30 samples | within +-2 at fast | | | | -1.72, +1.59 | mV | E2 |
| frame start, 1 uA after the dark | <= 5 | 2.20 | 2.74 | 2.58 | 1.78 | us | E2 |
| frame start, 10 uA after the dark | <= 5 | 2.28 | 2.86 | 2.64 | 1.98 | us | E2 |
| frame start, 10 uA after 100 uA of ambient idle | <= 5 | 1.94 | 2.72 | 2.42 | 1.44 | us | E2 |
| frame start, 1 uA after the dark, 50 mV of vdd ripple at 1 and 10 MHz (record) | aim 5 | 1.98, 2.04 | 2.62, 2.86 | 2.66, 2.66 | 1.68, 1.78 | us | F |
| rxd edges later than one bit after a 300-bit 1 uA frame, 8.1 us of dark | 0 | 0 | 0 | 0 | 0 | edges | E |
| rxd bit errors at 1, 10 and 100 uA, and 10 uA on 100 uA | 0 | 0 | 0 | 0 | 0 | bits | E |
| rxd bit errors, 10 uA on 300 uA of DC (tt) | 0 | **128, unmet** | | | | bits | E |
| rxd after a 1 mA, 1 us burst on 10 uA: burst's end to error-free (record) | aim 5 | 0 | | | | us | E |
| rxd edge error, peak to peak, 10 uA, settled loop | <= 0.2 | 0.013 | 0.027 | 0.018 | 0.014 | UI | E |
| rxd edges in 5 us of the dark (and 30 samples at fast) | 0 | 0 | 0 | 0 | 0 (0) | edges | S |
| signal detector assert level | 0.1 to 0.4 | 0.200 | 0.135 | 0.204 | 0.325 | uA peak | S2 |
| end-of-frame reset: decision low to detector reset (least to greatest of 10 samples at slow and fast; record) | 0.3 to 0.5 | 0.397 | 0.436 (0.433 to 0.458) | 0.408 | 0.377 (0.374 to 0.395) | us | la |
| shortest run of zeros that resets the detector (10 samples at slow and fast; record) | | 20 | 22 (22 to 23) | 21 | 19 (19 to 20) | bits | la |
| input noise over the chain's band | <= 30 | 25.2 | 21.2 | 23.6 | 29.1 | nA rms | E |
| sensitivity, BER 1e-12 (greatest of 30 samples at fast) | <= 0.5 | 0.353 | 0.297 | 0.330 | 0.408 (0.460) | uA | E |
| supply current with en falling to low, dark and at 100 uA | <= 1 at tt, <= 10 at fast | 0.028, 0.028 | | | 5.79, 5.82 | uA | E2 |
| supply current with en low from power-up, dark and at 100 uA | <= 1 at tt, <= 10 at fast | 0.026, 0.027 | | | 5.80, 5.83 | uA | E2 |
| wake, en rising to error-free rxd | <= 20 | 14.98 | 15.36 | 14.78 | 16.84 | us | S2 |
| ambient step 0 to 100 uA in 1 us, to error-free rxd | <= 100 at tt | 18.52 | | | | us | S2 |
| rxd after a 1 ms supply ramp (record) | aim 20 | 0 | | | | us | S2 |
| supply rejection, 1 MHz and 10 MHz (record) | aim 20 | 45.9, 26.3 | 40.8, 21.4 | 41.3, 20.9 | 52.1, 34.0 | dB | E |
| model bandwidth less the transistors' | within +-10 | -6.26 | -6.31 | -3.10 | -5.04 | % | E |
| inner eye of the model, noiseless | >= 80 | 300.9 | 306.4 | 334.1 | 252.3 | mV | E |

The inner eye is the lowest sample of a sent one less the highest sample of
a sent zero, at the best sampling delay. rxd is judged against the bit grid
after a fixed delay, from the settled loop, over two PRBS7 periods after
25 bits that let the signal detector assert. The supply rejection is vdd
ripple over the ripple it leaves on outp - outn, dark. The stretch targets
of the front end are met: bandwidth at tt 111.8 MHz (>= 45 MHz) and noise
at tt 16.35 nA rms (<= 24 nA rms). Start-up in the dark at slow misses its
10 us with the reference 5 us late, and stands in signoff/pending with its attempts
(doc/failures.md).

## Curves

The curves below were made on the front end alone, before the offset loop,
the la and the header were added (they are not yet redrawn on the
receiver; the receiver's Z_T now also has its low corner f_HP, 8.2 to
11.9 kHz). The PNGs in this section are generated files: `make curves` runs the three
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
which then runs `python3 doc/curves.py model build/curves/model doc`). On the front
end alone in that run, the model's bandwidth was 1.5 to 2.1 % below the
transistors'; on the receiver the model_bw row above (run E) holds it.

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
it the TIA's level shift, the post-amplifier tail, the buffer currents and
every current of the la and the loop, scale with this current. With en low
a transmission gate cuts the pin from the bias bank, so the sink then
carries nothing.

**Photodiode pin.** Connect the photodiode's cathode to `pd` and its anode
to vss. While en is high the pin holds the diode reverse biased by 0.73 to
0.82 V; while en is low the header's clamp holds pd near vss (-38 to
-57 mV at 100 uA of light), so the photocurrent flows from vss and not
from vdd. Keep the total capacitance on `pd`, diode and wiring, within 1 to
3 pF. The loop's injectors add less than 50 fF to it. Keep the `pd` wire
short and shielded from the outputs and from rxd: any coupling from them to
pd is feedback that no bench here covers.

**Ambient light.** The offset loop takes the DC part of the photocurrent
at pd: up to 100 uA of ambient light with a 10 uA signal at every corner
(rows eye_ambient and rxd_errors_ambient). Its gain does not follow the
light, so the low corner f_HP of Z_T stays at 8.2 to 11.9 kHz from the dark
to 100 uA over the corners (run E), and a 7-bit run of PRBS7 droops at most
1 - exp(-2 pi f_HP 140 ns), about 1 %. Below f_HP the response peaks by
about 2 dB near 33 kHz (tt), where the loop's crossing meets the
injector's two-pole low-pass (an ac run of the loop before its
transconductor's last resizing, not rerun since). After a step of ambient light from 0 to
100 uA in 1 us during data, rxd is right again 18.5 us after the step
began at tt and 13.9 us at fast (run S2); at slow and slow_hot it is not
yet right at the end of the bench's record, 27 us after the step (an open
record, doc/failures.md). The loop slews the voltage across C_int at
~20 mV/us. The
injector alone reaches 105 uA with room to spare at every corner and
about 120 to 160 uA before vg runs out of swing (make injector). On the
receiver at tt, 10 uA of data is received on 200 uA and 250 uA of ambient
light (eyes 161 and 170 mV) but not on 300 uA (eye 11.8 mV, rxd high on
every bit: rows eye_ambient_300 and rxd_errors_ambient_300, unmet and in
signoff/pending; signoff sim at tt, 2026-12-24, TIA pair extracted). In
the operating point at 250 uA the loop's control voltage vc already sits
at vdd, so the range ends between 250 and 300 uA at tt; other corners
have not been simulated above 100 uA. A code with long runs or a strong
DC imbalance and lamp flicker have not been simulated.

**Frames after idle.** A frame is received from its first bit after idle,
whatever the idle light: the loop has nulled the idle level, and when the
signal detector has seen the frame for about 1.2 us it starts an
acquisition that centres the threshold on the frame's mean. From the first
bit, rxd is right on every bit after at most 2.86 us (frame_start rows,
1 and 10 uA after the dark and 10 uA after 100 uA of ambient idle, every
corner, run E2; 1.68 to 2.86 us for 1 uA frames under 50 mV of vdd ripple at
1 and 10 MHz, run F), so a frame needs a preamble of at least 2.86 us,
3.5 us with a margin. The bits are right from the preamble on, but the
edge error misses 0.2 UI until the acquisition that the frame started has
ended, about 1.2 + 12 us after the first bit: the edge-error and eye rows
above are the settled loop's. A lone 1 mA burst of 1 us is too short to start an acquisition,
and the eye from its second bit holds (eye after a burst row).

**rxd.** rxd is high while light is received, after a delay of about
17 ns. It is held low until the signal detector asserts, at 0.135 (slow) to 0.325 uA (fast)
peak at pd (run S), and it releases at about half that level. Between bursts, in
the dark, rxd stays low: no edge in 5 us of the dark with input noise, at
every corner and over 30 mismatch samples at fast. The first bits of a
burst, before the detector asserts (48 to 82 ns after a step to 0.6 uA
from idle, run S2), are lost.

A frame ends with the decision low. Once it has stayed low for 0.38 us
(fast) to 0.44 us (slow), 0.37 to 0.46 us over mismatch, the signal
detector is reset and held so until the decision rises with the loop out of
its acquisition for about 1.5 us, so rxd stays low while the loop returns
to the idle level (no rxd edge in the 8.1 us of the dark that follow the
last bit of a 1 uA frame, beyond the first bit, frame_end row, every
corner). The detector must then see a signal
at its assert level again before rxd follows the light. rxd therefore
passes runs of up to 18 zeros at every corner (PRBS runs are at most 9
bits, a 4PPM code leaves at most 6 empty slots); a run of 19 (fast) to 23
(slow) zeros or more resets the detector, and the bits after it are lost
until it asserts again. A frame that starts within about 12 us of the end
of the previous one, while the loop still acquires, waits for that
acquisition to end, and 1.5 us more, before rxd follows it. The reset figures of run la are
from the la and the bias bank alone on ideal inputs (`make
records-la-reset`).

**Power-down.** en low opens the header, cuts the reference path, takes
every bias to its rail and holds rxd low: at most 0.028 uA at tt and
5.83 uA at fast, dark and at 100 uA of light, with en falling after
operation and with en held low from power-up alike (run E2). From en rising
with 10 uA of PRBS7 already on pd, rxd is right on every bit after 16.8 us
(fast) at the latest (run S2): the loop
acquires for about 12 us after en rises, and the detector's reset holds
rxd low until 1.5 us after that. en is a CMOS input at vdd levels, buffered inside each block; do
not leave it floating.

**Supply.** One supply, 1.62 to 1.98 V, 2.66 mA at tt with en high (run
E2). Supply
rejection, vdd ripple over the ripple it leaves on outp - outn, dark:
40.8 dB at 1 MHz and 20.9 dB at 10 MHz (worst corner; record, run E).
Give the block a quiet analog supply with its own decoupling, which the IP
does not include.

**Start-up.** The bias bank has no start-up circuit of its own: the
reference current brings it up. The loop holds the plates of its
integrator at the bias, with the injector's fine output fed as the
pedestal's twin, while the supply is below about 1.5 V (bandgap-referenced
detector), the bias is not up, and for ~2 us after it is (5 us at slow),
then acquires for about 12 us. In the dark, from the end of a 1 us or
100 us supply ramp, with the reference rising with the supply or arriving
5 us after the ramp, both outputs are within 5 mV of their final values
after 6.3 (fast) to 9.6 us (tt), and 12.3 us at slow (runs E2 and S2).
With 100 uA of ambient light already on the diode, the loop must first
null it: after a 1 us ramp with the reference rising with the supply, the
outputs are within 5 mV of their final values after 26.6 (fast) to
63.8 us (slow_hot) (startup_ambient row, run S2).
The late reference at slow misses the 10 us of the specification: the
injector's control path settles 3 to 6 us after the bias there (signoff/
pending). After a 1 ms supply ramp, rxd is right on every bit 0 us
after the ramp's end (tt, run S2).

**Offset.** The loop nulls the la's first stage, so what is left at
outp - outn is the la input pair's offset and the loop's own: -1.57 to +1.51 mV at tt
(mean and 3 sigma of 30 samples, run E), and -1.72 to +1.59 mV at fast
with the loop held in acquisition (run E2). Without the loop, the TIA
pair's offset alone would be -9.1 to +9.0 mV (run S, tt) (record), and the untrimmed output
offset had a sigma of about 10 mV.

**Sensitivity.** The chain's input noise over its own band (to the la's
last linear stage) is 21.2 to 29.1 nA rms over the corners, so a bit error rate of 1e-12 needs a peak
photocurrent of 0.408 uA at fast, 0.460 uA at most over 30 samples at fast (run E) (14 times the noise plus the residual offset referred
to pd; worst over the corners, and over 30 mismatch samples at fast).

**Not included.** The photodiode, supply decoupling, a trim, a squelch
output (the signal detector acts on rxd only), and a reference current
source. Only the TIA pair is laid out: header, bias bank, post-amplifier,
buffers, la and loop exist as schematics, with estimated wire loads between
blocks. The receiver has not yet been simulated with every block extracted,
over the crossing corners, or with long records (PRBS15 baseline wander,
lamp flicker, a 25 % duty code).

**Model.** A Verilog-A model of the front end (model/regainlift.va, pins
pd, outp, outn; `make model` compiles it with OpenVAF) is for system
simulation of the analog path. It leaves out the offset loop, the la, rxd
and power-down (doc/model.md). Its parameters hold one corner's operating
point, fitted by the model bench to the receiver's blocks; its bandwidth
is 3.1 to 6.3 % below the transistors' (model_bw row, run E).
