# Long records

Three records are too long for CI, so they run on the Verilog-A model
(model/regainlift.va) with its parameters for each corner. They are the eye
against the photocurrent's one level (sensitivity and overload), the
transimpedance and eye against a DC photocurrent (ambient light), and the eye
of a 2^15-1 PRBS. The model is driven through the photodiode bench model
(2 pF) and nothing else, and is compiled by `make model`.

| target | record | model runs a corner | transistor runs |
|---|---|---|---|
| `make records-sensitivity` | PRBS7 eye at 50 Mb/s, zero level 0 A, one level 0.5 to 100 uA in 13 steps | 13 transients of 5.2 us, one ac | the noise bench at the four corners |
| `make records-ambient` | Z_T at 1 MHz and the 0/10 uA PRBS7 eye on a DC of 0 to 50 uA in 2.5 uA steps | 21 ac, 21 transients | the ambient bench at tt, DC 0, 10, 25 and 50 uA |
| `make records-prbs15` | 2^15-1 PRBS eye at 50 Mb/s, 0/10 uA, beside the PRBS7 eye of the same card | one transient of 656 us, one of 5.2 us | none |

`make records` runs all three. Each record is written as a table into
build/records/RECORD/RECORD.md, and the sensitivity and ambient records also
redraw their plots in doc/.

## How they are run

Each target first runs the model bench at tt, slow, slow_hot and fast, and
then takes the cards it leaves:

    signoff sim signoff/regainlift.toml model --corner tt,slow,slow_hot,fast -j 2 --out build/records/RECORD/cards

The cards are build/records/RECORD/cards/spec/model/CORNER_cd_2p/model_params.inc.
Each holds one `.model regainlift_fit regainlift (...)` card. Given
`CARDS="tt=FILE ..."`, a target skips the model bench and uses those cards.
The record script, model/records.py, refuses a card that misses a parameter
of model/regainlift.va, names one it does not have, or holds anything besides
the card.

The model decks are records/model_eye.sp (transient) and records/model_zt.sp
(ac at 1 MHz). model/records.py fills in the card and the stimulus and runs
each deck with ngspice in its own folder. The photocurrent of the transient
is read from a file by an XSPICE filesource and applied through a unit
transconductance, with 2 ns edges centred on the bit boundaries as in
meas/prbs.py. An ngspice PWL source of 2^15-1 bits scans its whole table at
every time step, and it made the PRBS15 run take 7 min instead of 1 min. The
eye is meas/eye.py's inner_eye, which skips the first 16 bits and takes the
best sampling delay from 0 to 3 bits. Z_T is |v(outp) - v(outn)| for 1 A of
ac current at 1 MHz.

The sensitivity compares the eye with what the input noise needs. For an
error rate of 1e-12 the peak-to-peak current must be 2Q = 14 times the input
noise rms (Q = 7.03). The noise figure is the one that the noise bench prints
(100 kHz to 35 MHz, TIA pair extracted), and it is read from that run's
values table. The eye is referred to the input through the model's dark Z_T.
The model is linear at the low end, which the script checks to 2 % between
the two lowest levels, so the sensitivity is the lowest level scaled to the
eye that 14 times the noise gives. For overload the record gives the level at
which the eye per microampere has halved, the largest eye, and the level at
which the eye closes, if it does.

The ambient record's cross-check runs the transistors through
records/ambient.sp, a deck on the full front end with a DC source beside the
PRBS7 stimulus:

    signoff sim records/regainlift.toml ambient --corner tt --at idc=0,10u,25u,50u -j 2 --out build/records/ambient/transistors

records/regainlift.toml is the sign-off configuration with this bench added.
signoff sets the .param idc for each point. Each run writes its Z_T with the
DC as simulated, and its differential output, and model/records.py measures
both as it does for the model.

A record fails with a non-zero exit when ngspice exits with an error or
prints an error or a warning, or when a card, a record or the noise table is
missing, garbled or short. It also fails when a transistor point is missing,
and make stops there.

## Results

Run R1: `make records CARDS=tt=tests/cases/records/model_params_tt.inc`,
2026-12-23, 3 min 3 s. The model bench is not built yet, so the records ran on
a stand-in tt card whose values were typed in from the design figures, not
fitted (R_F 12.2 kohm, g_m R_out 17 with R_out 2 kohm, C_in 0.3 pF, C_F 20 fF,
post-amplifier gain 3.2 with its pole at 600 MHz and its limit at 0.54 V,
buffer gain 0.89 at 500 MHz). Its dark Z_T is 90.2 dBohm and its bandwidth
77 MHz. The transistors have 90.3 dBohm and 114 MHz at tt. The other three
corners have no card and were not run. The input noise and the ambient
cross-check are from the transistors, with the TIA pair extracted and the
other blocks on their schematics.

### Sensitivity and overload

Source: model, stand-in tt card. Input noise: transistors, extracted core
(noise bench).

| one level, uA | tt eye, mV |
|---|---|
| 0.5 | 16.24 |
| 1 | 32.44 |
| 2 | 64.58 |
| 3 | 96.15 |
| 5 | 156.5 |
| 7 | 211.8 |
| 10 | 283 |
| 15 | 368.8 |
| 20 | 420.2 |
| 30 | 464.1 |
| 50 | 479.3 |
| 70 | 480.2 |
| 100 | 479.9 |

| corner | Z_T dark, dBohm | input noise, nA rms | 14 x noise, nA | eye over swing, low end | sensitivity, nA | eye per uA halved at, uA | greatest eye, mV | at, uA | closes at, uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90.2 | 16.1 | 225 | 1.000 | 225 | 28.6 | 480 | 70 | open to 100 |

![eye against one level](records_sensitivity.png)

At the low end the eye is the whole settled swing (eye over Z_T times the
level is 1.000), because the model settles well within a 20 ns bit. The
sensitivity is therefore set by the noise alone: 225 nA of one level at tt,
44 times below the 10 uA of the PRBS benches. At fast the noise bench gives
17.6 nA rms, which would ask for 246 nA with the same eye.

At the high end the eye stops growing near 480 mV. That is the model's
post-amplifier limit times the buffer gain (0.54 V times 0.89). The eye per
microampere has halved by 29 uA, and the eye stays open up to 100 uA. This
high end comes from the model's two limiters alone (the post-amplifier's tanh
and the core's current limit). No transistor run checks it yet, so "open to
100 uA" is a model figure only. On the transistors, the overload bench's
1 mA burst is the check.

### Ambient light

Source: model, stand-in tt card. The last table's transistor columns:
transistors at tt, extracted core.

| DC, uA | tt Z_T, dBohm | tt eye, mV |
|---|---|---|
| 0 | 90.2 | 283 |
| 2.5 | 90.0 | 250.4 |
| 5 | 89.3 | 212.2 |
| 7.5 | 88.1 | 173.3 |
| 10 | 86.5 | 137.2 |
| 12.5 | 84.7 | 105.8 |
| 15 | 82.5 | 80.03 |
| 17.5 | 80.2 | 59.6 |
| 20 | 77.7 | 43.88 |
| 22.5 | 75.0 | 32.02 |
| 25 | 72.3 | 23.23 |
| 27.5 | 69.6 | 16.77 |
| 30 | 66.7 | 12.07 |
| 32.5 | 63.9 | 8.671 |
| 35 | 61.0 | 6.219 |
| 37.5 | 58.1 | 4.455 |
| 40 | 55.2 | 3.191 |
| 42.5 | 52.3 | 2.284 |
| 45 | 49.4 | 1.635 |
| 47.5 | 46.5 | 1.171 |
| 50 | 43.6 | 0.8384 |

| corner | Z_T dark, dBohm | Z_T 3 dB down at, uA | eye dark, mV | eye below 80 mV from, uA | eye at 50 uA, mV |
|---|---|---|---|---|---|
| tt | 90.2 | 8.88 | 283 | 15 | 0.838 |

| DC, uA | model Z_T, dBohm | transistors Z_T, dBohm | model eye, mV | transistors eye, mV |
|---|---|---|---|---|
| 0 | 90.2 | 90.3 | 283 | 292.4 |
| 10 | 86.5 | 87.3 | 137.2 | 148.3 |
| 25 | 72.3 | 69.1 | 23.23 | 10.67 |
| 50 | 43.6 | 5.5 | 0.8384 | 0.005935 |

![transimpedance and eye against DC](records_ambient.png)

Ambient light is a weakness of the front end as it stands. It is DC coupled
and nothing takes the DC away, so a DC photocurrent lifts the main TIA's
output I_DC * R_F above the dummy's (122 mV at 10 uA). The post-amplifier's
pair sees that as a differential input and compresses. Z_T is 3 dB down at
8.9 uA of DC. The 0/10 uA eye falls below 80 mV, the project's eye row, at
15 uA of DC, and below 1 mV at 50 uA. On the transistors the eye is
148 mV at 10 uA and 10.7 mV at 25 uA. The offset-cancellation loop that the
specification names as later work would take this DC away.

The model follows the transistors within 1 dB and 11 mV up to 10 uA. Beyond
that the transistors compress harder: at 25 uA they have 69.1 against
72.3 dBohm and under half the model's eye, and at 50 uA 5.5 against 43.6 dBohm. In
the model the loss comes from the post-amplifier's tanh. A pair steered
fully, as at 0.61 V of input difference, probably loses its gain faster than
a tanh does, so the model overstates what is left of the eye above about
15 uA of DC. The stand-in card was not fitted, so the fitted cards may
differ.

### 2^15-1 PRBS

Source: model, stand-in tt card.

| corner | PRBS7 eye, mV | PRBS15 eye, mV | PRBS15 - PRBS7, mV | PRBS15 delay, ns |
|---|---|---|---|---|
| tt | 283 | 283 | -3.5e-06 | 19 |

The record is one period and 32 bits more, so the bits that are judged hold
a whole period and the run of fifteen ones that wraps round its end. The
eye is the PRBS7 eye to a few nanovolts. The model has no time constant
longer than a few nanoseconds (no coupling capacitor, no offset loop, an
ideal bias), so a run of fifteen ones settles as one of seven does. This
record cannot show a slow effect that the model leaves out. That would need
the transistors, with about 656 us of transient for each corner.

## Not run yet

- The records at slow, slow_hot and fast, and all of them on fitted cards.
  They need the model bench (model/bench.py). Until it exists, `make records`
  without CARDS stops at its first step with signoff's "there is no bench
  model" and a non-zero exit.
- A transistor check of the high end of the sensitivity record (one level
  near 100 uA).
