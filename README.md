# RegainLift

RegainLift is the 50 Mb/s infrared receiver of a SKY130 microcontroller:
photodiode current in, a CMOS bit stream `rxd` out, high while light is
received. It runs from one 1.62 to 1.98 V supply over -40 to 85 C, removes
ambient light of up to 100 uA at the photodiode pin, and has a power-down
pin `en`. Its analog front end (at least 82 dBohm and 35 MHz at every
corner) is brought out as the differential voltage outp - outn.

The front end's TIA is the level-shifting shunt-feedback stage: a cascoded
PMOS source injects a constant I_b into the input end of R_F, so the output
sits I_b * R_F (about 245 mV) below the gate of M1. R_D can then take a
larger drop, which raises the open-loop gain A0 at 1.62 V, slow, cold, and
it leaves the PMOS post-amplifier's pair and tail room to stay saturated
there. A second, identical TIA loaded by a MIM replica of the diode
capacitance gives the reference for the single-to-differential conversion.

Around the front end:

- **dcloop**, the offset-cancellation loop. It senses the limiting
  amplifier's first stage (s1_p - s1_n) with one weak-inversion pair whose
  two sides source into the two plates of a floating 20 pF MIM, so that the
  signal path has no turn-round; matched sinks under a servo hold the
  plates' mean at the I_b gate. In track the loop's low corner sits near
  10 kHz; it acquires (the pair's tail raised 10x, a slew path outside
  +-0.3 V at s1) after power-up, after en rises, after a large lasting
  error and when the signal detector has seen a frame for ~1.2 us, so a
  frame that starts after idle centres its threshold within 3 us. The
  timer never ends acquisition while the supply (bandgap-referenced
  detector, about 1.5 V) or the bias is still coming up.
- **injector**, the loop's output: an amplifier puts the voltage across
  C_int onto an 18.6 kohm res_high_po, and the control current feeds a fine
  output (up to ~5 uA, the dark balance, in strong inversion) and a coarse
  one (the rest, up to 100 uA of ambient light) by overflow at equal ratios,
  so the loop gain is the same from the dark to 100 uA; the 2 uA pedestal
  into the dummy TIA's input is the fine output's twin.
- **la**, the limiting amplifier: four resistor-loaded differential stages
  on an nfet_01v8 input pair, a differential-to-CMOS stage and an inverter
  driving rxd, and a signal detector that holds rxd low until the signal
  at pd exceeds about 0.2 uA peak, with hysteresis, without moving the
  decision threshold. Once the decision has stayed low for about 0.4 us
  (the end of a frame), the detector is reset and rxd held low until the
  decision rises with the loop out of acquisition for about 1.5 us. The
  detector's output det goes to the loop.
- **header**, the PMOS switch from vdd to the TIA pair's supply, open with
  en low, and a clamp that holds pd at vss while off.
- **bias**, fed by the reference current on `iref`; with en low it cuts the
  reference path and takes every gate to its rail.

```
                 +--------+ vdd_tia          [D] drawn, extracted in run E
      en o------>| header |--------+
                 | [D]    |        v
   pd o--------------+-------+------------+    +-----------+     +--------+
   photodiode        |       | tia_pair   |--->|  postamp  |---->| buffer |--+--o outp
   cathode           |       | [D] main   |    |  [D]      |     | [D]    |  |
                     |       | dummy TIA  |--->|  gain ~3  |---->| buffer |--|--o outn
                     |       | + 2 pF MIM |    +-----------+     +--------+  |  |
                     |       +------------+                                   |  |
                     |  inj     ^ in_d (pedestal)     s1_p, s1_n   +--------v--v---+
                     +------+   |           +-----------------------|  la           |---o rxd
                            |   |           |           det, acq   |  4 stages,    |
                        +---+---+----+  vc, vr  +-------v-------+  |  detector     |
                        | injector:  |<---------| dcloop: pair, |  +---------------+
                        | fine,      |<-acq,pre-| C_int, timer  |
                        | coarse     |          +---------------+
                        +------------+                  ^ vb_ib, vbn
   iref o---------------->+------+---------------------------------------------+
   20 uA sunk             | bias [D]: I_b gates, vcn, vb_pa, vbn; en cuts all  |
                          +----------------------------------------------------+
```

Light draws current out of `pd`, raises the main TIA's output, raises
outp - outn and takes rxd high. Drawn ([D]): the TIA pair, the
post-amplifier, the buffer (one cell, placed twice), the header and the
bias bank, each with its own layout script and sign-off (doc/layout.md).
The la, the offset loop and its injector are not drawn yet, and there is
no drawn top level: the wires between blocks are estimated loads.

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


## Results

The sign-off runs the receiver twice: run E with the drawn blocks (the TIA
pair, the post-amplifier, both buffers, the header and the bias bank)
extracted from their layouts, capacitance only, and run S with every block
on its schematic. The la, the offset loop and its injector are on their
schematics in both runs, and the wires between blocks are estimated loads
in both (doc/layout.md lists them). Each drawn block also has a run of its
own (L): DRC, LVS, extraction and one row on the block alone. Each figure
is the worst over the corners where its row applies: tt (1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, resistors and capacitors high), slow_hot (the
same at 85 C) and fast (ff, 1.98 V, 85 C, low). The figures are from the
runs of `.ci/run` on a clean clone of commit 24ced5a (2026-12-24), before
the post-amplifier, buffers, header and bias were extracted in run E; the
CI of commit b7c5644, with them extracted, met every row again with only the
pending rows open (exit 0, 45.1 min), and its run E figures have not yet
been copied into these tables. The rows whose benches run through the
offset loop's acquisition logic (supply current, start-up, power-down,
wake, frame start, ambient step, the offset held in acquisition, the
signal detector) were rerun on their own once the loop's
error inverter was mended, with `signoff sim` of the row's bench at its
corners in run E's or run S's configuration (2026-12-25); their figures are
from those runs, E2 and S2. All on transistors except the model rows (the Verilog-A model against the
transistors, run E). signoff's own tables call a run with any schematic
cell in it "met on the schematic"; the run named beside each figure says
what was simulated.

| run | command | simulated |
|---|---|---|
| E | `signoff run signoff/regainlift.toml` | tia_pair, postamp, buffer, header and bias extracted from their layouts, capacitance only; la, dcloop and injector on their schematics |
| S | `signoff run signoff/regainlift.toml -D core=schematic` | every block on its schematic |
| E2, S2 | `signoff sim signoff/regainlift.toml BENCH --corner ...`, with `-D core=schematic` for S2 | as runs E and S, the named row's bench alone |
| L | `signoff run signoff/BLOCK.toml` for tia_pair, postamp, buffer, header and bias | the block drawn: DRC, LVS, extraction and its own row (table below) |

The specification's rows (locked limits), on the whole receiver:

| row | limit | run E | run S | where (E) |
|---|---|---|---|---|
| differential transimpedance, 1 MHz, 2 pF | >= 82 dBohm | 88.3 | 88.3 | fast |
| -3 dB bandwidth, 2 pF | >= 35 MHz | 92.8 | 87.4 | slow_hot |
| input noise, 100 kHz to 35 MHz, by .noise | <= 30 nA rms | 17.9 | 17.8 | fast |
| TIA offset, main - dummy, mean +- 3 sigma of 30 samples, as the loop leaves it | within +-15 mV | -6.5 | -6.8 | fast |
| open-loop gain A0 | >= 10 | 17.0 | 17.1 | slow |
| phase margin, 1 and 3 pF, main loop | >= 50 deg | 62.4 | 66.4 | slow, 1 pF |
| phase margin, dummy loop | >= 50 deg | 75.5 | 77.1 | tt |
| supply current of the whole receiver | <= 5 mA | 2.66 (E2) | 2.66 (S2) | tt |
| post-amplifier pair and tail headroom | >= 0 mV | 211 | 212 | slow |
| eye, PRBS7 at 50 Mb/s, 10 uA, tt, settled loop | >= 80 mV | 312 | 312 | tt |
| eye, PRBS7 at 50 Mb/s, 10 uA, settled loop | >= 80 mV | 248 | 248 | fast |
| start-up settling in the dark, both ramps and the late reference | <= 10 us | **12.26, unmet** (E2) | **12.24, unmet** (S2) | slow (6.3 to 9.6 at the others) |
| model bandwidth less the transistors' | within +-10 % | -6.31 | -6.54 | slow |

The project's rows:

| row | limit | worst | where | run |
|---|---|---|---|---|
| TIA core headroom: M1, cascode, I_b stacks, header in place | >= 50 mV | 107 | slow_hot | S |
| follower sources and reference mirror headroom | >= 50 mV | 456 | slow | E |
| eye after a 1 mA, 1 us burst, from its second bit | >= 80 mV | 248 | fast | E |
| model eye, noiseless | >= 80 mV | 252 | fast | E |
| eye at outp - outn, 10 uA PRBS7 on 100 uA of DC | >= 80 mV | 232 | fast | E |
| f_HP, low -3 dB corner of Z_T, dark and 100 uA | <= 50 kHz | 11.9 | tt | E |
| offset loop phase margin, track and acquire, 0, 5, 30 and 100 uA | >= 45 deg | 50.6 | tt | E |
| residual offset outp - outn, mean +- 3 sigma of 30 samples | within +-2 mV | -1.57 | tt | E |
| offset with the loop held in acquisition, 30 samples | within +-2 mV | -1.72 | fast | E2 |
| frame start: first bit to error-free rxd, 1 and 10 uA after the dark, 10 uA after 100 uA of idle | <= 5 us | 2.86 | slow, 10 uA | E2 |
| rxd edges later than one bit after a 300-bit 1 uA frame into the dark | 0 | 0 | every corner | E |
| rxd bit errors, two PRBS7 periods, 1, 10 and 100 uA, and 10 uA on 100 uA | 0 | 0 | every corner | E |
| rxd edge error, peak to peak, 10 uA, settled loop | <= 0.2 UI | 0.027 | slow | E |
| rxd edges in 5 us of the dark with input noise | 0 | 0 | every corner, and 30 samples at fast | S |
| signal detector assert level | 0.1 to 0.4 uA peak | 0.135 to 0.325 | slow, fast | S2 |
| input noise over the chain's own band | <= 30 nA rms | 29.1 | fast | E |
| sensitivity, BER 1e-12 | <= 0.5 uA | 0.408 (0.460 over 30 samples at fast) | fast | E |
| supply current with en low, dark and 100 uA, en falling and en low from power-up | <= 1 uA tt, <= 10 uA fast | 0.028, 5.83 | tt, fast | E2 |
| wake, en rising to error-free rxd | <= 20 us | 16.8 | fast | S2 |
| ambient step 0 to 100 uA in 1 us, rxd error-free again | <= 100 us (tt) | 18.5 | tt | S2 |
| start-up under 100 uA of ambient light, 1 us ramp, outputs within 5 mV | <= 100 us | 63.8 | slow_hot | S2 |
| records: supply current (aim 3 mA) | | 2.66 mA | tt | E2 |
| records: TIA offset without the loop | | -9.1 mV | tt | S |
| records: supply rejection at 1 and 10 MHz | aim 20 dB | 40.8, 20.9 dB | slow, slow_hot | E |
| records: acquire crossing at 100 uA over the dark's | aim 3 | 0.89 to 1.01 | | E |
| records: rxd after a 1 ms supply ramp | aim 20 us | 0 us | tt | S2 |
| records: 1 uA frame start under 50 mV of vdd ripple, 1 and 10 MHz (`make records-frames`) | aim 5 us | 2.86 us | slow, 10 MHz | as E |
| records: rxd after a 1 mA, 1 us burst on 10 uA, burst's end to error-free | aim 5 us | 0 us | tt | E |
| eye, 10 uA on 300 uA of DC (three times the specified light) | >= 80 mV | **11.8, unmet** | tt | E |
| rxd bit errors, 10 uA on 300 uA of DC | 0 | **128, unmet** | tt | E |

A frame from idle needs a preamble: rxd is right on every bit from at
most 2.86 us after the frame's first bit (the frame_start rows, run E2), so
give each frame at least 3.5 us of preamble (doc/datasheet.md, Integration
notes). The bits are right from then on, but the edge error stays above
0.2 UI until the acquisition that the frame starts has ended, about
1.2 + 12 us after its first bit: the edge-error and eye rows are the
settled loop's.

The planted faults are caught: the loop's transconductor inputs swapped
(eye on 100 uA of DC missed at all four corners), the signal detector's
start of acquisition cut (a 10 uA frame after the dark not received
within 5 us) and the post-amplifier's outputs swapped (eye at tt negative)
in run E, the I_b width in run S, and the drawn pair's LVS fault in run L.

What is not met stands in `signoff/pending`, which `.ci/run` prints:
start-up in the dark with the reference 5 us late at slow, 12.26 us
against 10 us,
after three recorded attempts; and 10 uA of data on 300 uA of ambient
light at tt, three times the specified 100 uA, which is not received (the
loop's control range ends between 250 and 300 uA; no attempt on the
circuit yet). Runs E and S therefore end in
`SIGNOFF OPEN`, run L in `SIGNOFF PASS`. The same list holds the parts
not yet built, under keys without a colon: the layouts of the la, the
loop and its injector, the drawn top level with its LEF abstract, the
model of the loop and the la with its long records, and the ambient step
at slow and slow_hot, not yet judged within its record.
Every failure met on the way, with the attempts at each missed row, is in
doc/failures.md; the design review's findings, with the test or run that
covers each, are in doc/design_review.rst.

With the drawn blocks extracted in run E, `.ci/run` on a clean clone of
commit b7c5644 took 45.1 min (run E 2273 s of rows and 406 s of faults):
over the 30 minutes, unmet. A clean-clone CI of commit 4c07080, with the
startup_ambient bench and two more receivers in supply_off, took 51.8 min
(run E 2619 s of rows and 458 s of faults) and failed on the sigdet and
acquire_offset benches, which were then mended (doc/failures.md). Before that, `.ci/run` on a clean clone of
commit 1ec542e (2026-12-24, eight cores) took 29.6 min (207 core-minutes of user time): run E 1749 s on five cores,
run S 1693 s on three, side by side, while three layout jobs shared the
machine. That is within 30 minutes, but not within the 20 minutes set for
the receiver's first round (doc/failures.md, the run-time table, with what
was tried). A CI of commit 24ced5a, with four cores a run and the machine
to itself, took 27.9 min.

## Use

The kit (sky130A) must lie under `PDK_ROOT`. Simulate every bench of the
receiver once at the typical corner and print its figures:

    make tt

Run the tests, then the sign-off on every configuration:

    make test

`make test` runs the pytest cases, then `signoff run` on each configuration
in `signoff/`, side by side: signoff/tia_pair.toml judges the drawn pair
(DRC, LVS, extraction, its A0 row and its planted LVS fault), and
signoff/regainlift.toml runs twice, with the TIA pair extracted from
build/layout/tia_pair.gds (which `make build` draws) and, with `-D
core=schematic`, on its schematic. `make test` fails if any run fails.

The sign-off is `signoff`, a tool that the project needs and does not ship
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Other targets: `make build` regenerates the stimuli from their generators,
copies the kit's buffer for rxd's load, draws the layout (`make layout`,
Magic) and compiles the Verilog-A model (`make model`, OpenVAF);
`make records-receiver` runs the ambient step at slow, slow_hot and fast,
outside CI; `make records-la-reset` times the la's end-of-frame reset (the
la and bias alone, four corners and 10 mismatch samples at slow and fast);
`make records-frames` runs 1 uA frames from the dark under 50 mV of vdd
ripple at every corner and the 1 uA frame start over 30 mismatch samples at
fast, outside CI (doc/records.md);
`make curves`, `make curves-model`, `make records`, `make char`,
`make crossings` and `make mismatch` run the front end's longer runs
outside CI (doc/datasheet.md, doc/records.md, doc/crossings.md,
doc/mismatch.md); `make layout-png PYTHON_EXE=$PYTHON_EXE` redraws
doc/tia_pair_layout.png.

Tools: ngspice 45, OpenVAF, Magic, Netgen and KLayout, Python 3 with numpy,
scipy, pytest and matplotlib (`requirements.txt`), GNU make and patch, and
`signoff`. `.ci/run` checks that the tools are there, installs the Python
packages and runs `make test`.

![tia_pair layout](doc/tia_pair_layout.png)

The TIA pair as drawn in Magic (`make layout`), the one block that is laid
out and extracted (doc/layout.md).

## Blocks

One block a file in `cells/`, hand-written SPICE with the reason for each
size beside the device. Only the TIA pair is drawn.

| cell | ports | contents |
|---|---|---|
| tia_pair | in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd vss | two `tia` subcircuits (M1 with its cascode, R_D, R_F, cascoded I_b source) and the dummy's 2 pF MIM replica; drawn and extracted |
| header | en pd vdd vdd_tia vss | en buffer, 1000/0.15 pfet_01v8_hvt switch from vdd to the TIA pair's supply (4.8 to 5.6 mV across it), clamp of pd to vss while en is low |
| bias | iref en vb_ib vc_ib vcn vb_pa vbn vdd vss | I_b reference diode behind a transmission gate on en, wide-swing cascode gate, M1 replica for vcn fed through six R_D, vb_pa diode on a rail of its own (vbp), the NMOS rail vbn for the la and the loop, power-down clamps on every gate |
| postamp | inp inn outp outn vb_pa vdd vss | pfet_01v8_lvt pair, PMOS tail on vb_pa, res_high_po loads |
| buffer | in out vb_pa vdd vss | pfet_01v8_lvt source follower, body on its source, PMOS source on vb_pa |
| la | inp inn s1_p s1_n rxd det acq en vb_pa vbn vdd vss | four degenerated resistor-loaded stages (nfet_01v8 input pair 220/0.5), band-limit gate capacitors, differential-to-CMOS OTA and rxd inverter, AC-coupled rectifier and comparator with switched hysteresis (the signal detector, det), its end-of-frame reset (a quarter vbn unit discharging 0.78 pF while the decision is low), stage 1 outputs to the loop behind 50 kohm |
| dcloop | s1_p s1_n det vc vr acq pre en vb_ib vbn vdd vss | one pair (track ~150 nS, acquire ~1.1 uS by its tail) sourcing into the plates vc and vr of a floating 20 pF MIM, common-mode sinks and their servo on vb_ib, the slew path with its dead band, the preset of both plates to vb_ib, a bandgap-referenced supply detector, a bias detector with a 2 us hold, the error window, the acquisition timer and its start on det held for ~1.2 us |
| injector | vg vref acq hold inj ped en vb_ib vbn vdd vss | two OTAs and an 18.6 kohm res_high_po that turn vg - vref into a control current, fine and coarse outputs into pd by overflow at N = 10, the pedestal into in_d as the fine output's twin, two-pole low-passes fast in acquisition, the fine output fed from the pedestal's diode while hold is high |
| regainlift_nodes | in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn vc vg rxd en iref vdd vss | the blocks wired, the TIA loops open at the R_F input ends and the offset loop open between vc and the injector's vg, estimated wire loads, the nets between blocks brought out for the model and loop benches |
| regainlift_open | in_m fb_m in_d fb_d outp outn rxd en iref vdd vss | regainlift_nodes with the offset loop closed |
| regainlift_dcopen | pd vc vg outp outn rxd en iref vdd vss | the TIA loops closed, the offset loop open (its loop-gain bench) |
| regainlift | pd outp outn rxd en iref vdd vss | the product |

## Files

| folder | contents |
|---|---|
| cells/ | the circuit |
| layout/ | the Magic script that draws tia_pair, and the script that draws its picture |
| benches/ | ngspice decks, one a bench; the photodiode model, the reference mirror, the pin loads (0.5 pF on each output, the kit's buffer and 20 fF on rxd); the PRBS, overload, wake, ramp, ambient-step, frame-end, signal-detector and noise stimuli, generated by meas/prbs.py and meas/rxd_stimulus.py |
| model/ | the Verilog-A model of the front end and its bench, which fits it to the blocks at each corner |
| meas/ | measurements that run after a deck (eye, overload eye, loop gains, start-up settling, rxd errors, edges and recovery, the signal detector's levels), the model's parameter fit and the stimulus generators |
| tests/ | pytest cases for meas/, model/ and doc/curves.py |
| tests/cases/ | test inputs that the project writes itself: the planted faults (circuit and layout) in tests/cases/faults/ |
| char/ | device characterisation decks behind the TIA sizing (doc/design.md) |
| crossings/, records/ | configurations and decks of the runs outside CI |
| signoff/ | the sign-off configuration with its two TIA core variants (core-extracted.toml, core-schematic.toml), the drawn pair's configuration (tia_pair.toml), the locked limits and the pending list |
| doc/ | the datasheet and its curves, design notes, the model, design failures, the design review |
