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

These three records were made on the front end before the offset loop, the
limiting amplifier and the header were added, and the model still leaves
them out (doc/model.md). On the receiver, the loop removes a DC photocurrent
at pd, so the ambient record's transistor points (records/ambient.sp now
drives the whole receiver) no longer follow the model's curve; the
receiver's own figures with ambient light are the rows eye_ambient,
rxd_errors_ambient and ambient_step and the record `make records-receiver`
(the ambient step at slow, slow_hot and fast), all on transistors.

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

Run R2: `make records`, 2026-12-23, 9 min 48 s. Each record fitted the model
at the four corners with the model bench (TIA pair extracted, other blocks on
their schematics), so the model here is the one whose bandwidth the model
bench holds within 2.1 % of the transistors' (doc/model.md). The input noise
and the ambient cross-check are from the transistors, with the same netlists.

### Sensitivity and overload

Source: model, fitted at each corner. Input noise: transistors, extracted
core (noise bench).

| one level, uA | tt eye, mV | slow eye, mV | slow_hot eye, mV | fast eye, mV |
|---|---|---|---|---|
| 0.5 | 16.38 | 18.83 | 18.92 | 12.99 |
| 1 | 32.73 | 37.58 | 37.8 | 25.97 |
| 2 | 65.17 | 74.5 | 75.23 | 51.81 |
| 3 | 97.03 | 110.1 | 111.9 | 77.39 |
| 5 | 158 | 175.6 | 181.9 | 127.3 |
| 7 | 213.9 | 231 | 245.6 | 174.8 |
| 10 | 286 | 294 | 326.6 | 239.9 |
| 15 | 373.1 | 354.2 | 422 | 329.3 |
| 20 | 425.5 | 380.5 | 477.5 | 394.4 |
| 30 | 470.6 | 395.4 | 522.9 | 467.7 |
| 50 | 486.4 | 398.1 | 537.7 | 508.8 |
| 70 | 487.6 | 398.1 | 538.6 | 514.6 |
| 100 | 487.6 | 398.1 | 538.7 | 515.5 |

| corner | Z_T dark, dBohm | input noise, nA rms | 14 x noise, nA | eye over swing, low end | sensitivity, nA | eye per uA halved at, uA | greatest eye, mV | at, uA | closes at, uA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 90.3 | 16.1 | 225 | 1.000 | 225 | 28.8 | 488 | 100 | open to 100 |
| slow | 91.5 | 14.5 | 204 | 0.999 | 204 | 20.3 | 398 | 100 | open to 100 |
| slow_hot | 91.6 | 16.8 | 235 | 1.000 | 235 | 27.7 | 539 | 100 | open to 100 |
| fast | 88.3 | 17.6 | 246 | 1.000 | 246 | 39.6 | 516 | 100 | open to 100 |

![eye against one level](records_sensitivity.png)

At the low end the eye is the whole settled swing (eye over Z_T times the
level is 1.000), because the model settles well within a 20 ns bit. The
sensitivity is therefore set by the noise alone: 204 to 246 nA of one level
over the corners, 41 to 49 times below the 10 uA of the PRBS benches.

At the high end the eye stops growing at the model's post-amplifier limit
times the buffer gain (0.55 V times 0.89 at tt). Slow limits first, at
398 mV, because its post-amplifier has the smallest tail current times load.
The eye per microampere has halved by 20 to 40 uA, and the eye stays open up
to 100 uA at every corner. This high end comes from the model's two limiters
alone (the post-amplifier's tanh and the core's current limit). No
transistor run checks it, so "open to 100 uA" is a model figure only. On the
transistors, the overload bench's 1 mA burst is the check.

### Ambient light

Source: model, fitted at each corner. The last table's transistor columns:
transistors at tt, extracted core.

| DC, uA | tt Z_T, dBohm | slow Z_T, dBohm | slow_hot Z_T, dBohm | fast Z_T, dBohm | tt eye, mV | slow eye, mV | slow_hot eye, mV | fast eye, mV |
|---|---|---|---|---|---|---|---|---|
| 0 | 90.3 | 91.5 | 91.6 | 88.3 | 286 | 294 | 326.6 | 239.9 |
| 2.5 | 90.1 | 91.0 | 91.3 | 88.2 | 253.3 | 237.4 | 286.5 | 223.1 |
| 5 | 89.3 | 89.6 | 90.5 | 87.8 | 215.1 | 178.6 | 240.1 | 202.1 |
| 7.5 | 88.2 | 87.5 | 89.3 | 87.1 | 176 | 127 | 193.5 | 178.6 |
| 10 | 86.7 | 84.7 | 87.6 | 86.2 | 139.6 | 86.5 | 150.9 | 154.4 |
| 12.5 | 84.8 | 81.4 | 85.6 | 85.1 | 107.9 | 57.14 | 114.7 | 131 |
| 15 | 82.7 | 77.9 | 83.3 | 83.7 | 81.8 | 36.98 | 85.39 | 109.4 |
| 17.5 | 80.3 | 74.2 | 80.8 | 82.3 | 61.06 | 23.61 | 62.61 | 90.06 |
| 20 | 77.8 | 70.3 | 78.2 | 80.6 | 45.05 | 14.94 | 45.39 | 73.31 |
| 22.5 | 75.2 | 66.3 | 75.4 | 78.9 | 32.96 | 9.408 | 32.64 | 59.11 |
| 25 | 72.6 | 62.3 | 72.6 | 77.1 | 23.96 | 5.905 | 23.34 | 47.31 |
| 27.5 | 69.8 | 58.3 | 69.7 | 75.2 | 17.34 | 3.7 | 16.62 | 37.63 |
| 30 | 67.0 | 54.2 | 66.7 | 73.2 | 12.51 | 2.317 | 11.8 | 29.79 |
| 32.5 | 64.2 | 50.1 | 63.8 | 71.2 | 9.008 | 1.451 | 8.368 | 23.49 |
| 35 | 61.3 | 46.1 | 60.8 | 69.2 | 6.475 | 0.9085 | 5.926 | 18.47 |
| 37.5 | 58.5 | 42.0 | 57.8 | 67.1 | 4.65 | 0.5694 | 4.196 | 14.49 |
| 40 | 55.6 | 37.9 | 54.8 | 65.0 | 3.338 | 0.3572 | 2.97 | 11.35 |
| 42.5 | 52.7 | 33.9 | 51.8 | 62.9 | 2.396 | 0.2244 | 2.103 | 8.879 |
| 45 | 49.8 | 29.8 | 48.8 | 60.8 | 1.72 | 0.1411 | 1.489 | 6.939 |
| 47.5 | 47.0 | 25.8 | 45.8 | 58.6 | 1.234 | 0.08891 | 1.055 | 5.418 |
| 50 | 44.1 | 21.8 | 42.8 | 56.5 | 0.8866 | 0.05609 | 0.7477 | 4.229 |

| corner | Z_T dark, dBohm | Z_T 3 dB down at, uA | eye dark, mV | eye below 80 mV from, uA | eye at 50 uA, mV |
|---|---|---|---|---|---|
| tt | 90.3 | 8.93 | 286 | 15.2 | 0.887 |
| slow | 91.5 | 6.29 | 294 | 10.6 | 0.0561 |
| slow_hot | 91.6 | 8.54 | 327 | 15.6 | 0.748 |
| fast | 88.3 | 12 | 240 | 19 | 4.23 |

| DC, uA | model Z_T, dBohm | transistors Z_T, dBohm | model eye, mV | transistors eye, mV |
|---|---|---|---|---|
| 0 | 90.3 | 90.3 | 286 | 292.4 |
| 10 | 86.7 | 87.3 | 139.6 | 148.3 |
| 25 | 72.6 | 69.1 | 23.96 | 10.67 |
| 50 | 44.1 | 5.5 | 0.8866 | 0.005935 |

![transimpedance and eye against DC](records_ambient.png)

Ambient light is the front end's main weakness as it stands. It is DC
coupled and nothing takes the DC away, so a DC photocurrent lifts the main
TIA's output I_DC * R_F above the dummy's (125 mV at 10 uA, tt). The
post-amplifier's pair sees that as a differential input and compresses.
Z_T is 3 dB down at 6.3 uA of DC at slow and at 8.9 uA at tt. The 0/10 uA
eye falls below 80 mV, the value of the project's eye rows, from 10.6 uA of
DC at slow and 15.2 uA at tt, and is below 1 mV at 50 uA except at fast. On
the transistors at tt the eye is 148 mV at 10 uA and 10.7 mV at 25 uA. The
specification sets no ambient-light row. The offset-cancellation loop that
it names as later work would take this DC away, and until then the
datasheet limits the DC photocurrent.

The model follows the transistors within 0.6 dB and 9 mV up to 10 uA.
Beyond that the transistors compress harder: at 25 uA they have 69.1 against
72.6 dBohm and under half the model's eye, and at 50 uA 5.5 against
44.1 dBohm. In the model the loss comes from the post-amplifier's tanh. A
pair steered fully, as at 0.6 V of input difference, loses its gain faster
than a tanh does, so the model overstates what is left of the eye above
about 15 uA of DC.

### 2^15-1 PRBS

Source: model, fitted at each corner.

| corner | PRBS7 eye, mV | PRBS15 eye, mV | PRBS15 - PRBS7, mV | PRBS15 delay, ns |
|---|---|---|---|---|
| tt | 286 | 286 | -2.4e-06 | 12.2 |
| slow | 294 | 294 | -2.6e-06 | 6.1 |
| slow_hot | 326.6 | 326.6 | -2.1e-06 | 9.1 |
| fast | 239.9 | 239.9 | -1.8e-06 | 11.3 |

The record is one period and 32 bits more, so the bits that are judged hold
a whole period and the run of fifteen ones that wraps round its end. The
eye is the PRBS7 eye to a few nanovolts. The model has no time constant
longer than a few nanoseconds (no coupling capacitor, no offset loop, an
ideal bias), so a run of fifteen ones settles as one of seven does. This
record cannot show a slow effect that the model leaves out. That would need
the transistors, with about 656 us of transient for each corner.

### Frames from idle

Source: transistors, the TIA pair extracted, every other block on its
schematic (`make records-frames`, `signoff sim records/regainlift.toml
frame_ripple`, 2026-12-24, circuits of commit 23adec4, the same as those
of the README's results). A 1 uA PRBS7 frame from the dark, as the
frame_start_1u row sends it, with 50 mV peak to peak of sine ripple on vdd
(and on en, which follows vdd), from the first bit until rxd is right on
every bit to the end:

| ripple | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| 1 MHz | 1.98 us | 2.62 us | 2.66 us | 1.68 us |
| 10 MHz | 2.04 us | 2.86 us | 2.66 us | 1.78 us |

Without ripple the same frame starts in 2.12, 2.74, 2.58 and 1.78 us
(frame_start_1u row, run E of the README). The ripple moves the start by
-0.14 to +0.12 us (about six bits), as expected of an injector that reads
the voltage across C_int rather than a voltage against a rail (design
review, P4).

The second half of the target, `signoff sim records/regainlift.toml
frame_start --corner fast --at ipk=1u --samples 30` (run on 2026-12-24 on
the circuits of commit 24ced5a, four cores, 11 min), sends the 1 uA frame
from the dark to 30 mismatch samples at fast (the frame_start_mismatch
row of records/regainlift.toml). Every sample's rxd is right on every bit
to the end after at most 1.94 us (sample 14); the 30 figures, sorted, in
us:

    0.02 1.62 1.62 1.62 1.68 1.68 1.68 1.68 1.68 1.68 1.68 1.68 1.68 1.68 1.68
    1.78 1.78 1.78 1.78 1.78 1.78 1.78 1.78 1.78 1.84 1.88 1.88 1.88 1.94 1.94

Without mismatch the same frame starts in 1.78 us. Sample 8's rxd toggles
from 0.34 us, before any acquisition could have begun, and is right from
the first judged bit: its offsets, it seems, leave the la's threshold
inside the 1 uA swing from the start (read from its rxd record alone, not
analysed further). The other invocations that the command's --at made of
the file's rows (frame_start_1u, _10u and _ambient, each at ipk = 1 uA,
nominal) are not records and are not reported here.

## Not run

- A transistor check of the high end of the sensitivity record (one level
  near 100 uA). The overload bench's 1 mA burst on the transistors is the
  nearest run.
- The 2^15-1 PRBS on the transistors (656 us of transient a corner).
