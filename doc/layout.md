# Layout of the TIA pair

`layout/tia_pair.tcl` draws tia_pair in Magic from the kit's device
generators (the `sky130::` procedures that sky130A.magicrc loads) and writes
`build/layout/tia_pair.gds`:

    make layout

![tia_pair layout](tia_pair_layout.png)

The picture is drawn by `layout/plot.py` with KLayout's viewer
(`make layout-png PYTHON_EXE=$PYTHON_EXE`). Labels: in_m on the left, in_d
on the right, vdd on the n-well ring, vss on the substrate ring.

The script places generator cells and draws the wires between them with its
own short procedures (rectangles, straight wires, vias); it routes nothing
by search. Its sizes are in um from one floorplan table at its head.

## Floorplan

From the bottom up, on one centre line:

| row | devices | order | matching |
|---|---|---|---|
| NMOS | M1 and cascode of both TIAs: 32 fingers of 10/0.15 at a 0.46 um gate pitch, one vss dummy gate at each end | 8 units of 4 gates (M1, cascode, cascode, M1), A B B A A B B A; A = main, B = dummy | common centroid along the row; both TIAs share every diffusion column pattern |
| resistors | R_D (2 units) and R_F (12 units) of each TIA: 28 res_high_po units of 1.41/3.3 at a 1.89 um pitch, a dummy unit at each end tied to vss | A B B A A B B A A B B A, B A A B, A B B A A B B A A B B A | each TIA's R_F units and R_D units have their centroid on the centre line |
| PMOS sources | I_b device of each TIA: 8 fingers of 7.5/6 (lvt), one dummy at each end with its gate on vdd | d A A B B B B A A d | common centroid |
| PMOS cascodes | I_b cascode of each TIA: 4 islands of 5/0.5 (lvt) | A B B A | common centroid |
| MIM | photodiode replica: 4 cap_mim_m3_1 units of 15.8 x 15.8 um, 2 x 2, top plates on in_d | beside the rings, on the right | |

The NMOS and resistor rows sit inside one substrate guard ring (p tap,
vss). The two PMOS rows sit in one n-well with its ring (n tap, vdd).

The schematic, `cells/tia_pair.spice`, holds the same segments as the
layout: R_D as two 1.41/3.3 units in series and R_F as twelve, M1 and the
cascode as 8 fingers, the I_b device as 4 and its cascode as 2. The bias
bank copies those units (`cells/bias.spice`: the reference diode as 4
fingers of 7.5/6, the vcn replica fed through twelve resistor units).

## Routing

- The row buses run on met2 along the NMOS row (x and out of each TIA, vss
  in the middle); each drain or source column reaches its bus through two
  vias. The gate contacts alternate top and bottom; in_m and in_d each run
  one bus above and one below the row, joined at one end, and vcn runs the
  outermost bus on both sides, joined at both ends on met3.
- in_m and in_d leave the row alike: the same length of met2 to a
  met2-met4 via stack 32 um either side of the centre line, then the same
  length of met4. in_d's met4 continues onto the replica's top plates; in_m's
  ends at the cell's left edge, where the photodiode pin is joined.
- out_m and out_d go from both ends of each R_D/R_F junction down on met3 to
  the row buses; fb_m and fb_d come up on met3 to the cascode drains.
- The I_b source drains join on met2 per TIA (y_a, y_b), and reach the
  cascode sources on met3 over the bias lines; vb_ib is one met1 bar over
  the eight real source gates, vc_ib one met2 line over the cascode gates.
- Every port is labelled on metal in the top cell: in_m, in_d, vcn and
  vc_ib on met2; out_m, out_d, fb_m and fb_d on met3; vb_ib, vdd and vss on
  met1.

## Checks and figures

`signoff run signoff/tia_pair.toml` (2026-12-23, run L): DRC clean in the
kit's KLayout deck and in Magic's full rules, LVS clean against
cells/tia_pair.spice, extraction with capacitance (parasitics "c"), and the
planted fault `tests/cases/faults/lvs_cascode_gate.patch` (the dummy's I_b
cascode gates strapped to vb_ib) caught by LVS. Its figures, extracted:

| figure | value |
|---|---|
| cell area (bounding box) | 5254.7 um^2 (105.6 x 49.8 um) |
| extracted wiring capacitance | 470 fF |
| A0 of the main TIA at slow, the pair alone biased and loaded by kit devices (project row a0_pair, >= 10) | 16.88 |

The a0_pair row's bench, `benches/openloop_pair.sp`, biases the pair with
the project's bias bank (cells/bias.spice) from the bench reference mirror
and loads it with the post-amplifier cell, both on their schematics; only
the 20 uA reference is an ideal source. (A first version of the bench held
its own copies of those devices and read 16.93; it was replaced so that the
bench cannot drift from the cells.)

## What the extraction changed

With the pair extracted, the front end's bandwidth at tt rose from
105.7 MHz (schematic) to 113.8 MHz (`signoff sim signoff/regainlift.toml ac
--corner tt`, with and without `-D core=schematic`). The zt at 1 MHz is the
same, 90.31 dBohm. Taking the extracted capacitors out by group in a copy of
that tt deck showed where it comes from: with none of them the bandwidth is
105.7 MHz, as on the schematic; with all but those between the inner nodes
of the resistor chains (18.8 fF in all) it is 108.0 MHz. The coupling
between neighbouring resistor units, of the same TIA and of the two TIAs
interleaved, carries the main output's fast edges into the resistor chains
and lifts the differential response at high frequency. Peaking stays below
0.001 dB and the phase margins above 62 deg (run E), so it is kept as drawn.
