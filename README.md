# RegainLift

RegainLift is the 50 Mb/s receiver front end for the infrared data port of a
SKY130 microcontroller. It turns a photodiode current into a differential
voltage with at least 82 dBohm and 35 MHz at every corner, from one 1.62 to
1.98 V supply over -40 to 85 C.

Its TIA is the level-shifting shunt-feedback stage: a cascoded PMOS source
injects a constant I_b into the input end of R_F, so the output sits
I_b * R_F (about 245 mV) below the gate of M1. R_D can then take a larger drop,
which raises the open-loop gain A0 at 1.62 V, slow, cold, and it leaves the
PMOS post-amplifier's pair and tail room to stay saturated there. A second,
identical TIA loaded by a MIM replica of the diode capacitance gives the
reference for the single-to-differential conversion.

```
            photodiode (bench model)                       0.5 pF     0.5 pF
            Cd 1..3 pF, 50 ohm                                |          |
   pd -----------+                +-----------+          +--------+
                 |  in_m    out_m |inp    outn|--------->| buffer |---> outn
         +-------+--------+------>|  postamp  |          +--------+
         | tia_pair       |       |           |          +--------+
         |  main TIA      | out_d |inn    outp|--------->| buffer |---> outp
         |  dummy TIA     +------>+-----------+          +--------+
         |  + MIM Cd      |              ^ vb_pa            ^ vb_pa
         +-------+--------+              |                  |
   vb_ib vc_ib vcn ^           +---------+------------------+
                   +-----------|  bias  <---- iref (bench reference, 20 uA)
                               +---------+
```

Light draws current out of `pd`, raises the main TIA's output and raises
outp - outn.

![tia_pair layout](doc/tia_pair_layout.png)

The TIA pair as drawn in Magic (`make layout`), the one block that is laid
out and extracted: the NMOS row of M1 and cascode fingers, the resistor row
of R_D and R_F units and the PMOS I_b rows, each in common centroid, with the
MIM replica beside them (doc/layout.md).

## Results

The sign-off runs twice, with the TIA pair extracted from its layout and with
it on its schematic. The blocks around it are schematic in both runs. Each
figure is the worst over the corners where its row applies: tt (1.8 V, 27 C),
slow (ss, 1.62 V, -40 C, resistors and capacitors high), slow_hot (the same
at 85 C) and fast (ff, 1.98 V, 85 C, low).

| run | command | date | TIA pair |
|---|---|---|---|
| E | `signoff run signoff/regainlift.toml` | 2026-12-23 | extracted from its layout, capacitance only |
| S | `signoff run signoff/regainlift.toml -D core=schematic` | 2026-12-23 | schematic |
| L | `signoff run signoff/tia_pair.toml` | 2026-12-23 | drawn: DRC, LVS, extraction, A0 of the pair alone |

The specification judges offset, A0 and supply current on schematic
transistors, so run S holds them; it judges the other binding rows after
extraction, and run E holds those. In both runs the bias bank,
post-amplifier and buffers are on their schematics: only the TIA pair is
drawn. signoff's own tables call a run with any schematic cell in it "met on
the schematic"; the source column below says what each run simulated. With a layout to extract, the pair's
schematic carries no estimated wire loads of its own (the extraction gives
in_m 6 fF and in_d 105 fF to vss); the wires between blocks keep their
estimates in cells/regainlift.spice in both runs.

| row | limit | worst | where | source |
|---|---|---|---|---|
| differential transimpedance, 1 MHz, 2 pF | >= 82 dBohm | 88.3 dBohm | fast | TIA pair extracted, run E |
| -3 dB bandwidth, 2 pF | >= 35 MHz | 94.4 MHz | slow_hot | TIA pair extracted, run E |
| input noise, 100 kHz to 35 MHz, by .noise | <= 30 nA rms | 17.6 nA | fast | TIA pair extracted, run E |
| TIA offset, main - dummy, mean +- 3 sigma of 30 samples | within +-15 mV | -9.3 mV | slow | schematic, run S |
| open-loop gain A0 | >= 10 | 16.9 | slow | schematic, run S |
| phase margin, 1 and 3 pF, main loop | >= 50 deg | 62.3 deg | slow, 1 pF | TIA pair extracted, run E |
| phase margin, dummy loop | >= 50 deg | 75.6 deg | tt, 1 pF | TIA pair extracted, run E |
| supply current | <= 5 mA | 2.13 mA | tt | schematic, run S |
| post-amplifier pair and tail headroom | >= 0 mV | 166 mV | slow | TIA pair extracted, run E |
| TIA core headroom: M1, cascode, I_b stacks (project row) | >= 50 mV | 125 mV | slow_hot | schematic, run S only |
| follower sources and reference mirror headroom (project row) | >= 50 mV | 453 mV | slow | TIA pair extracted, run E |
| eye, PRBS7 at 50 Mb/s, 10 uA, tt | >= 80 mV | 292 mV | tt | TIA pair extracted, run E |
| eye, PRBS7 at 50 Mb/s, 10 uA | >= 80 mV | 244 mV | fast | TIA pair extracted, run E |
| eye after a 1 mA, 1 us burst, from its second bit (project row) | >= 80 mV | 244 mV | fast | TIA pair extracted, run E |
| start-up settling | <= 10 us | 5.4 us | slow_hot | TIA pair extracted, run E |
| A0 of the pair alone, kit-device bias and loads (project row) | >= 10 | 16.9 | slow | extracted, run L |
| model bandwidth less the transistors' | within +-10 % | -2.1 % | slow_hot | model against TIA pair extracted, run E |
| model eye, PRBS7 at 50 Mb/s, 10 uA, noiseless (project row) | >= 80 mV | 240 mV | fast | model, run E |
| A0 with I_b off (record) | >= 10 | 13.7 | slow | schematic, run S |
| bandwidth at tt (stretch) | >= 45 MHz | 114 MHz | tt | TIA pair extracted, run E |
| noise at tt (stretch) | <= 24 nA rms | 16.1 nA | tt | TIA pair extracted, run E |

With the release bars (`--release`, nothing may be open), each of the three
runs ended in `SIGNOFF PASS` on 2026-12-23: `signoff run
signoff/tia_pair.toml --release`, `signoff run signoff/regainlift.toml
--release` and `signoff run signoff/regainlift.toml -D core=schematic
--release`. signoff/pending is empty.

Every figure at each of the four corners, with the pins, the curves and the
integration notes, is in the [datasheet](doc/datasheet.md). The Verilog-A
model, its fit to the blocks and its comparison with the transistors are in
doc/model.md.

Run L also finds the layout clean in DRC (the kit's KLayout deck and
Magic's full rules) and in LVS, and catches its planted LVS fault
(doc/layout.md). The TIA core headroom reads the core's own devices, which
extraction renumbers, so only run S measures it. Everything not yet met or
not yet built would stand in `signoff/pending`, with its reason.

## Use

The kit (sky130A) must lie under `PDK_ROOT`. Simulate the front end at the
typical corner, with the TIA pair on its schematic, and print every bench's
figures:

    make tt

Run the tests, then the sign-off on every configuration:

    make test

`make test` runs the pytest cases, then `signoff run` on each configuration
in `signoff/`: signoff/tia_pair.toml judges the drawn pair (DRC, LVS,
extraction, its A0 row and its planted LVS fault), and
signoff/regainlift.toml runs twice. The first run simulates the TIA pair
extracted from build/layout/tia_pair.gds, which `make build` draws. The
second, `signoff run signoff/regainlift.toml -D core=schematic`, puts the
pair back on its schematic for the rows that the specification sets there,
the core headroom row and the planted I_b width fault. The first run also
holds the model bench and the planted post-amplifier swap fault, which the
model's eye catches. `make test` fails if any run fails.

The sign-off is `signoff`, a tool that the project needs and does not ship
(`signoff help`). Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Other targets: `make build` regenerates the PRBS and overload stimuli from
their generator, draws the layout (`make layout`, Magic) and compiles the
Verilog-A model (`make model`, OpenVAF, into build/model/);
`make curves` and `make curves-model` run the benches behind the datasheet's
curves and redraw its PNGs with doc/curves.py; `make records` runs the long
records on the Verilog-A model, each at the four corners with the model
fitted by the model bench (eye against photocurrent, transimpedance and eye
against ambient DC photocurrent, the 2^15-1 PRBS eye; doc/records.md);
`make layout-png PYTHON_EXE=$PYTHON_EXE` redraws doc/tia_pair_layout.png
with KLayout's Python module; `make char` runs the device characterisation decks of
`char/`. `make crossings` runs the crossing corners outside CI (figures in
doc/crossings.md). `make mismatch` runs the offset with 300 mismatch samples
at slow and fast (figures in doc/mismatch.md).

Tools: ngspice 45, OpenVAF (for the model), Magic, Netgen and KLayout (for
the layout, its DRC and LVS), Python 3 with numpy, scipy, pytest and
matplotlib (`requirements.txt`), GNU make
and patch, and `signoff`. `.ci/run` checks that the tools are there,
installs the Python packages and runs `make test`. On a clean clone with an
empty HOME it took 1 min 51 s on this project's 8-core machine (2026-12-23):
the pytest cases, the drawn pair's sign-off with its LVS fault, and the two
runs of signoff/regainlift.toml with the model bench, the I_b width fault and
the post-amplifier swap fault.

## Blocks

One block a file in `cells/`, hand-written SPICE.

| cell | ports | contents |
|---|---|---|
| tia_pair | in_m fb_m out_m in_d fb_d out_d vb_ib vc_ib vcn vdd vss | two `tia` subcircuits (M1 with its cascode, R_D, R_F, cascoded I_b source) and the dummy's 2 pF MIM replica |
| bias | iref vb_ib vc_ib vcn vb_pa vdd vss | I_b reference diode, wide-swing cascode gate, M1 replica for vcn fed through six R_D (twelve resistor units), vb_pa diode |
| postamp | inp inn outp outn vb_pa vdd vss | pfet_01v8_lvt pair, PMOS tail on vb_pa, res_high_po loads |
| buffer | in out vb_pa vdd vss | pfet_01v8_lvt source follower, body on its source, PMOS source on vb_pa |
| regainlift_nodes | in_m fb_m out_m in_d fb_d out_d pa_p pa_n outp outn iref vdd vss | the blocks wired, both loops open at the R_F input ends, wire loads, the nets between blocks brought out for the model bench |
| regainlift_open | in_m fb_m in_d fb_d outp outn iref vdd vss | regainlift_nodes with the nets between blocks inside |
| regainlift | pd outp outn iref vdd vss | the product |

In and fb of each TIA are tied in the product; they are separate ports only
so that the loop benches can open the loop.

## Files

| folder | contents |
|---|---|
| cells/ | the circuit |
| layout/ | the Magic script that draws tia_pair, and the script that draws its picture |
| benches/ | ngspice decks, one a bench, the photodiode model, the reference mirror, the PRBS and overload stimuli |
| model/ | the Verilog-A model and its bench, which fits it to the blocks at each corner |
| meas/ | measurements that run after a deck (eye, overload eye, loop gain, start-up settling), the model's parameter fit and the stimulus generator |
| tests/ | pytest cases for meas/, model/bench.py and doc/curves.py |
| tests/cases/ | test inputs that the project writes itself: the planted faults (circuit and layout) in tests/cases/faults/ |
| char/ | device characterisation decks behind the sizing (doc/design.md) |
| crossings/ | the configuration for the crossing runs, outside CI |
| records/ | the model decks of the long records and the configuration of their transistor cross-check, outside CI |
| signoff/ | the sign-off configuration with its two TIA core variants (core-extracted.toml, core-schematic.toml), the drawn pair's configuration (tia_pair.toml), the locked limits and the pending list |
| doc/ | the datasheet and its curves (generated by doc/curves.py), design notes, the model, design failures, the design review |
