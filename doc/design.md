# RegainLift design notes

## Operating point

The table comes from `.op` on schematic transistors with the bench reference
and a dark 2 pF photodiode (an ad-hoc deck over the same cells, 2026-12-23).
The crossing column is ff at 1.62 V, 85 C, resistors and capacitors high.

| node or current | tt | slow | slow_hot | fast | ff, 1.62 V, 85 C, res high |
|---|---|---|---|---|---|
| TIA input (V_GS1), V | 0.763 | 0.817 | 0.739 | 0.729 | 0.701 |
| out_m, V | 0.518 | 0.557 | 0.457 | 0.506 | 0.410 |
| shift I_b * R_F, mV | 245 | 260 | 282 | 223 | 291 |
| I_D1, mA | 0.62 | 0.48 | 0.49 | 0.80 | 0.50 |
| I_b, uA | 20.0 | 19.3 | 19.7 | 20.5 | 20.0 |
| vb_ib (= iref), V | 0.92 | 0.61 | 0.73 | 1.22 | 0.86 |
| vc_ib, V | 0.61 | 0.35 | 0.40 | 0.87 | 0.53 |
| vcn, V | 1.04 | 1.04 | 1.01 | 1.04 | 0.92 |
| vb_pa, V | 1.21 | 0.84 | 1.03 | 1.55 | 1.20 |
| post-amplifier outputs, V | 0.27 | 0.22 | 0.30 | 0.29 | 0.35 |
| buffer outputs, V | 0.77 | 0.89 | 0.79 | 0.64 | 0.67 |
| supply current, mA | 2.10 | 1.61 | 1.76 | 2.63 | 1.88 |

M1 runs at a higher current density than the planning values assumed, so
V_GS1 and out_m sit about 0.1 V higher. That leaves M1 and its cascode 100 mV
or more above saturation at every corner and at the crossing.

## TIA

M1 is an nfet_01v8 of 80 um (8 fingers) at L = 0.15 um, with an equal
cascode. R_D is 1.9 kohm and R_F 12.2 kohm, both res_high_po 1.41 um wide. The
I_b device is a pfet_01v8_lvt of 30 um by 6 um, cascoded by a pfet_01v8_lvt of
10 um by 0.5 um. The layout (doc/layout.md) builds R_D from two and R_F from
twelve equal units of 1.41 x 3.3 um (about 2.0 and 12.2 kohm at tt), the I_b
device from four fingers of 7.5 um and its cascode from two of 5 um, and the
schematic holds the same segments. The figures of this section and the
operating point table are from the design runs before that split, with R_D
one 1.41 x 8 um resistor; at tt the split moved A0 from 15.5 to 15.4 and the
core headroom from 151 to 149 mV (`signoff sim ... --corner tt -D
core=schematic`).

We kept the cascode after sweeping nfet_01v8 at M1's current density
(7.5 uA/um, `char/nfet_sweep.sp`, `make char`):

| L, um | V_DS, V | g_m/I_D, 1/V, ss -40 C | V_A, V, ss -40 C | g_m/I_D, ss 85 C | V_A, ss 85 C | C_gs, fF/um | C_gd, fF/um |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.25 | 16.5 | 0.92 | 13.3 | 1.07 | 0.75 | 0.49 |
| 0.15 | 0.5 | 16.5 | 1.22 | 13.5 | 1.56 | 0.75 | 0.48 |
| 0.25 | 0.5 | 16.3 | 3.46 | 12.5 | 3.86 | 1.14 | 0.67 |
| 0.5 | 0.5 | 12.5 | 5.92 | 9.6 | 5.97 | 2.07 | 1.14 |
| 1.0 | 0.5 | 9.3 | 10.6 | 7.0 | 9.7 | 3.97 | 2.18 |

(C_gs and C_gd are from a 1 MHz ac run at ss, -40 C, with the drain on an ac
ground, so C_gd includes the overlap.) A plain stage at L = 0.15 um has r_o of
about 2.5 kohm at 0.5 mA, in parallel with R_D, which leaves A0 near 7 at slow.
A longer L buys r_o but loses g_m/I_D and adds C_gs and the Miller C_gd at the
input. The cascode gives A0 = 17.0 at slow (openloop bench) with the short
device.

The pfet thresholds at ss, -40 C (`char/pfet_vth.sp`): pfet_01v8 at 10/0.5
has |V_th| = 1.12 V, pfet_01v8_lvt 0.67 V. Everything PMOS in the signal path
is therefore lvt. The I_b device is lvt too. A pfet_01v8 I_b device at
V_ov ~0.25 V would put vb_ib, and with it the iref pin, only 0.26 V above vss
at slow. The lvt device of 180 um^2 puts it at 0.61 V and matches better than
the budget asks: sigma of dI/I between two of them was 0.49 % at tt in an
ad-hoc 30-seed mismatch run of the pair alone, a deck not kept in the
project. The offset bench holds the whole pair to the limit.

### Noise of one TIA

`char/tia_noise.sp` runs `.noise` on one TIA with an ideal bias, 2 pF, from
100 kHz to 35 MHz. Each part's share of the output noise power is scaled onto
the input total:

| corner | total, nA rms | M1 | of which flicker | R_F | I_b device | I_b cascode |
|---|---|---|---|---|---|---|
| tt | 10.0 | 5.3 | 4.6 | 6.6 | 3.1 | 3.3 |
| ss -40 C | 8.6 | 5.0 | 4.4 | 6.0 | 1.8 | 2.5 |
| ss 85 C | 10.7 | 5.5 | 4.4 | 7.2 | 3.3 | 3.7 |
| ff 85 C | 11.1 | 5.5 | 4.6 | 7.1 | 3.8 | 3.5 |

M1's flicker noise is about 4.5 nA rms of each TIA's total, within the 4 to
13 nA that the hand estimate allowed. The I_b cascode adds as much as the I_b
device: its source node carries the large device's capacitance, so above a
few MHz the cascode no longer shields its own noise. Both TIAs count, and the
whole front end reads 16.1 nA at tt (noise bench).

### What the level shift buys

The `openloop_noib` bench turns the I_b sources off and leaves everything
else as it is. At slow, A0 falls from 17.0 to 13.8, and out_m rises from
0.56 V to 0.80 V. The cascode keeps A0 above 10 even without the shift, so
here the shift mostly protects the post-amplifier. With out_m at 0.80 V the
lvt pair's sources rise with it, and the tail keeps only 15 mV above
saturation, dark (166 mV with the shift in place; both from the openloop_noib
and headroom benches at slow).

## Bias bank

The iref pin is the gate-drain of a copy of the I_b device, so I_b follows
I_ref (-1.6 % at slow, from the reference diode's larger V_SD). A 10 kohm
poly resistor between iref and vb_ib filters the reference's noise with the
two I_b gates. vc_ib comes from a weak lvt diode, 0.26 to 0.34 V below vb_ib.
vcn comes from a narrow replica of M1 fed through six R_D (twelve resistor
units) in series, so
it follows I_D1 over supply, process, temperature and resistor corner. vb_pa
is the gate of a 10/0.5 lvt diode at 20 uA, the unit of the post-amplifier's
tail and the buffers' sources. The bank draws 121 uA at tt.

Note that vcn is shared, so the main TIA's output reaches the dummy's through
the two cascodes' C_gd. The bias bank's own bench (run while the bank was
designed, not kept) saw about 0.36 % of the main output at the dummy output at
25 MHz. A MIM capacitor of 1 to 2 pF on vcn would cut it; it is not fitted
yet.

## Post-amplifier and buffers

The pair is pfet_01v8_lvt, 240 um by 0.5 um each, body on vdd, on a 160 um
tail (about 340 uA at tt). Its res_high_po loads of 1.57 kohm give a
differential gain near 3.2 and put its outputs near 0.27 V. The buffers are
60/0.35 lvt followers with their bodies on their sources, on 80 um sources
(about 190 uA each), and drive 0.5 pF with a pole above 400 MHz.

## Stability and start-up

The input pole dominates the TIA loop. The loop bench finds at least 67 deg
of phase margin on the main loop (slow, 1 pF) and 77 deg on the dummy. The
second pole is the TIA output with the post-amplifier's 250 fF of input
capacitance on it (about 200 MHz open loop). The bias bank has no start-up
circuit: the reference current brings it up, and the start-up bench finds
every case settled within 5.4 us of the ramp's end, the 5 us wait for a late
reference included.
