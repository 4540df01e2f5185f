# Design failures

Each failure met while designing, with its cause and fix. Figures are from
schematic runs at the corner named.

| block | failure | cause | fix |
|---|---|---|---|
| tia_pair | A plain common-source M1 at L = 0.15 um gives A0 near 7 at slow (nfet sweep) | nfet_01v8 has V_A of only about 1 V at L = 0.15 um, so r_o is comparable to R_D | nfet_01v8 cascode on vcn; A0 = 17.0 at slow |
| tia_pair | A pfet_01v8 I_b device leaves vb_ib and the iref pin 0.26 V above vss at slow | pfet_01v8 has \|V_th\| of 1.12 V at ss, -40 C | I_b device pfet_01v8_lvt 30/6 (180 um^2); iref at 0.61 V at slow |
| tia_pair | An lvt I_b device of L = 24 um stopped ngspice ("could not find a valid modelname") | the kit's lvt bins end at L = 20 um | L = 6 um with W = 30 um for the same area |
| postamp | First cut gain x1.6 instead of x3 | pair 40/0.35 at 160 uA sat in strong inversion (g_m/I_D about 8) | pair 240/0.5, loads for the gain |
| postamp | Pair in triode at fast (1 mV) once the loads were raised | pair body on the common source: \|V_GS\| only 0.22 V at ff, 85 C, so the sources sat too low | body on vdd and L = 0.5 um raise \|V_GS\|; 399 mV at fast |
| bias | vc_ib at slow only 0.26 V below vb_ib, under the 0.30 V aimed at | one weak lvt diode cannot hold the same gap over ss cold and ff hot | accepted: xm3 keeps 142 mV and xm4 133 mV or more above saturation at every corner |
| bias | vcn spreads by 17.7 mV (one sigma, 40 seeds at tt) | the M1 replica is small (0.75/0.15) | open: common to both TIAs, so it moves no offset; margins hold at 3 sigma, but only just at the ff, 1.62 V, res high crossing |
| benches | ac and tran measures on `v(a,b)` and a `meas noise` stopped the decks | ngspice measures only tran, dc, sp and ac plots, and needs a plain vector | differences taken with `let` first; noise densities left out |
| benches | The openloop bench failed as a whole under the planted I_b fault | an extra pole measure found nothing, which voids the run | the pole measure is gone; a0 alone is printed |
| benches | A 1 mA burst of 1 us drove pd to about -12 V at tt, and outp - outn read -570 mV, a strong input read as a zero (overload bench) | the photodiode model had no junction, so its current source could pull j anywhere once the TIA ran out of range | junction diode from j to vss in the model, is = 1e-13 A and no capacitance of its own; j clamps near -0.6 V, and the overload eye reads 241 mV worst (fast) |
| benches | Once tia_pair is extracted, the headroom bench could no longer read M1, its cascode and the I_b stack | extraction renumbers the devices of a drawn block, so its @m probes find nothing | the core's probes moved to benches/headroom_tia.sp, run with the core on its schematic only; the post-amplifier, follower and reference margins stay in benches/headroom.sp for both runs |
| layout | First draw of tia_pair: 66 poly spacing faults (poly.2) in the NMOS row (signoff run signoff/tia_pair.toml, KLayout and Magic decks) | at a 0.44 um gate pitch the generator's gate contact pad, 0.33 um wide across the finger, sat 0.20 um from the next gate | gate pitch 0.46 um; the diffusion columns grow from 0.29 to 0.31 um, and the schematic's ad, as, pd and ps with them |
| layout | Then four met2 spacing faults at both ends of the NMOS row | the wider row brought the row buses' last vias within 0.12 um of the gate-bus joins | joins and vcn ends moved out by 0.3 um |
| layout | 78 met1 spacing faults (m1.2) on the I_b source drains and the NMOS columns | each column took two via1 pads 0.26 um wide on the generator's 0.23 um strip, leaving a 0.015 um notch between them | the two pads joined by one met1 rectangle (via1_pair) |
| layout | MIM spacing faults (capm.2b_a, capm.11) beside the replica | in_d's met2-met4 via stack put met3 1.1 um from the MIM, under the 1.2 and 1.34 um rules | both input stacks moved 1 um inwards, in_m's with in_d's so the two runs stay alike; DRC and LVS clean |
| model | First model bench: bandwidth 8.8 % below the transistors at tt (signoff sim ... model --corner tt, extracted pair) | the core was read as a two-port of pd and out_m alone, with the dummy output held still, and the single-pole fits took their gains from the whole sweep, 3 % off at 100 kHz | four-port read of both cores, gains from 100 kHz |
| model | A capacitor between out_m and out_d, from the two-port's row sums, made it 9.4 % low | the largest coupling is not a capacitor: the shared cascode gate line vcn carries each M1's drain swing into the other core's output current (70 fF-like at tt, on the schematic core too), and the row sums took the coupling to in_d out of C_out | four transcapacitances between the cores from the four-port Y; 3.3 % low |
| model | Still 3.3 % low at tt | g_m lags by about 1 degree at 100 MHz (the cascode), which the model's flat g_m left out | one pole on g_m, fitted to its phase (6.2 GHz at tt); 1.5 to 2.1 % low at the four corners |
| records | The 2^15-1 PRBS record on the model took about 7 min a corner | an ngspice PWL source of 32,800 bits scans its whole table at every time step | the photocurrent is read from a file by an XSPICE filesource; about 1 min a corner |
| benches | The eye measurement judged a record cut short on the bits it held, and passed | inner_eye dropped the sampling times past the end of the record without a word | a record that ends before the last bit is an error (tests/test_eye.py) |
| header | A pfet_01v8 switch of the width that 10 mV needs (~480 um at L = 0.15 um) would leak ~21 uA with en low at fast, over the 10 uA limit (single-device .op, fast) | pfet_01v8 at L = 0.15 um leaks 44 nA/um at ff, 85 C and V_GS = 0; at L = 0.18 um 0.15 nA/um, with 20 % more resistance | pfet_01v8_hvt 1000/0.15: 0.006 nA/um off, 3.4 ohm at fast; 4.8 to 5.6 mV across it at the four corners, the whole en-low current 4.9 uA at fast |
| header | The header's drop lowers I_b by 2.6 to 3.1 % and raises out_m and out_d by 5.7 to 8.2 mV (.op, four corners) | the I_b sources sit on vdd_tia while vb_ib is made from vdd; xm3 runs at V_ov ~0.25 V | accepted: common to both TIAs; core headroom rises (125 to 131 mV at slow_hot, M1's cascode gains), post-amplifier headroom at slow falls 167 to 162 mV, A0 at slow 16.9 to 16.8 |
| bias | First reference switch (nfet_01v8 2/0.15 and pfet_01v8_hvt 2/0.15) put the iref pin 37 to 75 mV lower and moved vb_ib up to 1.2 mV and vc_ib up to 2.0 mV (.op, four corners) | ref sits at 0.6 to 1.22 V, so both halves of the gate are short of drive; the lower iref pin lets the bench mirror's output conductance cut I_ref | nfet_01v8_lvt 4/0.15 and pfet_01v8_hvt 8/0.15: iref pin 9 to 22 mV lower, vb_ib within 0.34 mV and vc_ib within 0.55 mV |
| bias | en-low current at fast is 4.9 uA on the front end alone, 4.4 uA of it in the post-amplifier tail and the buffer sources (supply_off, fast, schematic; la and loop not yet in) | pfet_01v8_lvt 10/0.5 units leak 15 nA/um at ff, 85 C with V_GS = 0, and vb_pa cannot go above vdd | open: leaves ~5 uA of the 10 uA limit at fast for the la and the loop; if they need more, the post-amplifier and buffers need their own supply switch or longer L on their sources |
| la | Stage 1 tail from 8/4 copies of the vbn unit left the tail at 0.13 to 0.15 V at fast (la alone, .op), where an 8/4 copy carries only 80 % of its current | the la inputs sit at 0.64 V at fast and an lvt pair at 50 uA a side needs ~0.5 V of V_GS; the 8/4 unit needs ~0.2 V to saturate | stage 1 tail 100/1 in weak inversion, mirrored from one vbn unit through a pfet_01v8_lvt 4/2 pair; saturated down to ~0.1 V |
| la | Undegenerated stage 1 gave A1 = 5.9 at tt, 7.3 at slow, 4.7 at fast, and 0.36 pF at each input (la alone, ac) | g_m/I_D of the weakly inverted lvt pair moves with temperature, and the Miller C_gd multiplies by 1 + A1 | source degeneration (g_m R_S ~0.8) and an lvt cascode: A1 3.5 to 4.4, 0.27 to 0.29 pF with a larger pair (W*L 80 um^2) |
| la | The detector asserted in the dark at tt (.op): its reference sat 3 mV below stage 2's common mode instead of 14 mV above | the replica sink ran at V_DS 1.4 V against 0.56 V for the stage tails, and channel-length modulation made it 3 % stronger | a diode-connected third of a stage input device between vref and the replica sink puts the sink at the tail's V_DS; threshold within 1 mV of design |
| la | With 4/4 pfet mirrors the detector asserted at 0.45 uA at tt and never at fast within 0.6 uA (sigdet ramp) | V_SG of the long mirrors left the rectifier pair 0.07 V of V_DS, in triode | mirrors 16/2 (W/L 8, same area); pair V_DS 0.46 V at tt |
| la | Detector on an undegenerated stage 2: assert 0.21 uA at slow to 0.53 uA at fast (first cut), fast over the 0.4 uA limit | gain to the detector spread 2.8x between slow and fast (Z_T, g_m/I_D with temperature, resistor corner) against a threshold that follows the resistors only | stages 2 and 3 degenerated (A2 spread 1.52x to 1.23x), detector moved to stage 3, threshold 30 mV; assert 0.13 to 0.33 uA (sigdet, four corners) |
| la | chain_noise deck stopped with "RHS invalid" after its transient | figures of the ac plot are not visible from the transient plot | the noise and gain figures are carried in shell variables |
| la | Chain input noise over 30 nA: 36.1 (tt), 41.1 (fast), 33.4 (slow_hot), 30.5 nA (slow) with the la at 101 MHz at tt (dev top, chain_noise) | the front end's input noise density rises with frequency (M1 noise across C_T), and the chain's noise bandwidth is 67 to 81 MHz | attempt 2: a 2.8 um MIM across stage 4's outputs, la 73 MHz at slow_hot: 33.4, 38.6, 30.5, 27.7 nA. Attempt 3 (kept): no capacitor, larger stage 3 and 4 pairs, la 74 MHz at slow_hot: 33.4, 38.2, 31.0, 28.0 nA. Not met: the la bandwidth row (>= 70 MHz at slow_hot) leaves the chain's noise bandwidth near 70 MHz at tt and fast, since the la's bandwidth follows the resistor corner (slow_hot 74, fast 102 MHz) |
| la | la input offset 3 sigma 2.65 mV at tt and 3.4 mV at fast against 2 mV (dev top with an ideal loop, 30 samples, sigma 0.88 and 1.12 mV) | Pelgrom: nfet_01v8_lvt has 5.5 mV um a device, so sigma 0.67 mV needs W*L >= 135 um^2 a device, and the input capacitance of 0.3 pF allows ~80 um^2 | attempt 1: 48/0.8 plain pair, 0.27 pF, sigma 1.2 mV (estimate); attempt 2: 100/0.8 with cascode and degeneration (kept), 0.29 pF at fast, sigma 0.88 mV. Meeting 2 mV needs ~0.5 pF at each input, which the buffers' 0.5 pF budget does not allow |
