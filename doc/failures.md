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
