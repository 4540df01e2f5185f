# Verilog-A model

model/regainlift.va is a small-signal model of the whole front end about the
operating point of one corner, with the two large-signal limits that matter
for the eye. OpenVAF compiles it (`make model`, into build/model/), and
ngspice loads it through signoff's `[spice] osdi` list. It is
continuous-time only, because OpenVAF accepts cross, timer, transition,
idtmod and absdelay but computes them wrongly.

## Equations

Each TIA core is a transconductance g_m from its gate into R_out || C_out at
its output, so that R_F and C_F load it as they load the transistors:

    I(out) = I_max tanh(g_m (V(lag) - V_in0) / I_max) + (V(out) - V_out0) / R_out - I_b + C_out dV(out)/dt
    I(out, in) = V(out, in) / R_F + C_F dV(out, in)/dt
    I(in) = C_in dV(in)/dt - I_b,   I_b = (V_in0 - V_out0) / R_F

V(lag) follows the gate through one pole f_gm, which stands for the
cascode's excess phase. A0 = g_m R_out and its pole f_A = 1 / (2 pi R_out C_out).
I_max = (VDD - V_out0) / R_out is the signal current at which M1 turns off
and the output reaches VDD. The dummy is the same core with C_in + C_replica
at its input.

The two cores are coupled through four transcapacitances, each the current
at one core's port against the voltage at a port of the other:
c_ii (input from input), c_io (input from output), c_oi (output from
input) and c_oo (output from output). c_oi is the largest, about 60 fF at
tt. It is not a capacitor but the shared cascode gate line vcn, which
carries the main M1's drain swing into the dummy's cascode. c_oo is the
post-amplifier's input pair. Without them the dummy output stays still in the
model, while in the transistors it moves 3.6 % against the main output at
100 MHz, and the model's bandwidth came out 7 to 9 % low (doc/failures.md).

The post-amplifier and the buffers are a gain and one pole each, with their
signs kept. The post-amplifier limits at V_pa,max, its tail current times
its load, which is the sum of its two output voltages at the operating
point. The outputs are V_cm +- (V_follower + V_os) / 2.

The input noise is a white and a flicker current at pd, and a white voltage
in series with the gate, which the input capacitance turns into a current
rising with frequency.

## Parameters from the blocks

The model bench, model/bench.py, runs as signoff's bench `model` at each
corner in the corner's own run folder, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the TIA pair is the extracted one in the main run
(and on its schematic with `-D core=schematic`). It simulates:

1. the product with both loops closed and the nets between blocks brought
   out (regainlift_nodes in cells/regainlift.spice), at its operating point
   and with an ac current driven in turn into pd, out_m, in_d and out_d.
   The four responses give the four-port Z, whose inverse Y gives the cores
   (meas/model_fit.py). Resistances and g_m come from the lowest frequency
   (100 kHz), capacitances from a least-squares fit of Im(Y) over 1 to
   300 MHz, and f_gm from the phase of g_m over the same band. The
   post-amplifier's gain and pole come from (pa_p - pa_n) / (out_m - out_d),
   the buffers' from (outp - outn) / (pa_p - pa_n), each with its gain at
   100 kHz and its pole fitted up to 500 MHz. The offset, the common mode and
   V_pa,max come from the operating point.
2. the transistors' .noise with the photodiode, 10 kHz to 300 MHz, to which
   the three noise densities are fitted in log space.
3. the transistors' ac and the model's ac with the same photodiode and
   loads, from which bw_err_pct is taken (signed, model less transistors).
4. the model's noiseless 2^7-1 PRBS at 50 Mb/s, 0/10 uA with 2 ns edges
   through the photodiode model, whose inner eye is model_eye_mv.

The fitted card is left in the run folder as model_params.inc, and the two
Z_T records as ac_transistors.txt and ac_model.txt.

## What the model leaves out

The model is the front end alone: the two TIAs, the post-amplifier and the
buffers from pd to outp and outn. It does not yet hold the blocks that make
the front end a receiver:

- the offset-cancellation loop (dcloop): no low corner f_HP, no removal of
  ambient light at pd, no acquisition or timer. A DC photocurrent in the
  model moves its outputs as it would move the front end without the loop;
- the limiting amplifier with rxd and the signal detector: the model has no
  rxd pin;
- the header and power-down: the model has no en pin and no off state.

The transistor side of the model bench is the whole receiver
(regainlift_nodes with en high, the loop in place and settled, rxd and the
outputs loaded as on the product), so the fitted blocks are those of the
product; the model's Z_T is compared with the receiver's above the loop's
low corner (bw_err_pct). Records that need the loop or the la (ambient
steps, lamp flicker, rxd over long codes) run on transistors for now; the
model gains the loop and the la later (architecture, section 9.6).

## Model against transistors

Run `signoff sim signoff/regainlift.toml model --corner tt,slow,slow_hot,fast -j 3`
of 2026-12-23, TIA pair extracted, other blocks schematic, 2 pF photodiode.
The transistor noise and eye columns are the noise and prbs benches of
`signoff sim signoff/regainlift.toml noise prbs --corner tt,slow,slow_hot,fast`
of the same day and netlist.

| figure | tt | slow | slow_hot | fast |
|---|---|---|---|---|
| A0 = g_m R_out | 15.4 | 16.9 | 14.7 | 12.9 |
| f_A (MHz) | 222 | 203 | 178 | 256 |
| f_gm (GHz) | 6.16 | 5.62 | 5.00 | 6.59 |
| R_F (kohm) | 12.46 | 13.72 | 14.41 | 11.04 |
| C_F (fF) | -4.7 | -5.4 | -4.9 | -3.6 |
| C_in (fF) | 159 | 162 | 159 | 157 |
| C_replica (pF) | 2.13 | 2.39 | 2.39 | 1.89 |
| c_oi (fF) | 59.6 | 55.2 | 46.7 | 72.0 |
| c_oo (fF) | 37.4 | 15.4 | 57.0 | 47.2 |
| post-amplifier gain | 3.17 | 3.24 | 3.17 | 2.91 |
| post-amplifier pole (MHz) | 1020 | 1028 | 789 | 1047 |
| buffer gain | 0.893 | 0.905 | 0.895 | 0.880 |
| buffer pole (MHz) | 549 | 583 | 473 | 530 |
| Z_T at 1 MHz, transistors / model (dBohm) | 90.31 / 90.31 | 91.53 / 91.52 | 91.57 / 91.56 | 88.30 / 88.30 |
| bandwidth, transistors / model (MHz) | 113.8 / 111.9 | 113.6 / 111.5 | 94.3 / 92.4 | 105.1 / 103.6 |
| bw_err_pct | -1.70 | -1.80 | -2.06 | -1.48 |
| input noise, transistors / model (nA rms) | 16.08 / 15.92 | 14.54 / 14.28 | 16.77 / 16.52 | 17.57 / 17.53 |
| PRBS7 eye, transistors / model (mV) | 292.4 / 286.0 | 298.3 / 294.0 | 335.0 / 326.6 | 244.0 / 239.9 |

C_F comes out negative at every corner. R_F is a long poly resistor over
the substrate, and the first-order pi equivalent of such a distributed RC
puts about -C/6 across it and C/3 at each end, which outweighs the
capacitance across it. The offset is below 1 nV at every corner because the
run has no mismatch and the drawn pair is symmetric; the mismatch offset is
judged on the schematic (doc/mismatch.md).

With the TIA pair on its schematic (`-D core=schematic`, same day) the
model's bandwidth is 1.8, 1.9, 2.1 and 1.4 % below the transistors' at tt,
slow, slow_hot and fast.

![model against transistors](model_vs_transistors.png)

The model stays 1.5 to 2.1 % low in bandwidth. The post-amplifier's
response rises by about 1 % near 100 MHz, where the capacitively loaded
followers show it a negative input resistance, and one pole cannot follow
that rise.

## The post-amplifier fault

tests/cases/faults/postamp_swap.patch swaps the post-amplifier's output ports
on its subcircuit line. On the front end alone, the fit carried the negative
gain into the model (a_pa = -3.17 at tt) and the model's eye went to
-286 mV, so the faults check found model_eye failing (signoff run
signoff/regainlift.toml --only faults, 2026-12-23, before the offset loop
was added). On the receiver the swap also turns the offset loop's feedback
round, and the model bench's fit stops at three corners of four ("g_m has
no phase lag in the band", faults check of run E, 2026-12-23): a bench that
stops catches nothing. The fault is now aimed at eye_tt on the transistors
(eye -270.2 mV at tt, `signoff sim` of the prbs bench on the patched copy,
2026-12-23); the model's own sign check waits until the model holds the
loop.
