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

The offset loop, first round (receiver with the first-cut la; dcloop_loop, fhp, eye_ambient and op runs on the schematic core):

| block | failure | cause | fix |
|---|---|---|---|
| dcloop | The operating point of the whole receiver did not converge (gmin and source stepping failed) once the acquire logic was in place; the transient fallback left the loop unsettled (s1 off balance by 3 mV, timer half charged) | the error detector restarted the timer through a DC path, so every Newton step could flip the mode and move vc | the restart is a pulse from the rising edge of (err AND done) through a 60 ns RC delay: the operating point no longer depends on err, and a lasting error still restarts the timer at the end of each run |
| dcloop | Loop gain read 40 kHz in track in the dark, 100x the hand figure (dcloop_loop, tt, dev top) | the bench's two DUT copies shared one bench reference, so each bias bank got half of I_ref | one bench reference for each copy |
| dcloop | Track transconductor with ~1 nA outputs in 12-piece stacks (L = 240 um): phase margin -8 deg at 100 uA (dcloop_loop, tt) | channel transit of the 240 um stacks at 1 nA puts a pole near 1 kHz, under the 15 kHz crossing at 100 uA | outputs single 10/20 devices, mirrored ~1:800 from short wide loads that carry the current; margin 63 deg at 100 uA |
| dcloop | 25 mV systematic offset at s1 with the 1:240 stacked mirrors (tt, op) | the pfet stack and the nfet stack divided by 143 and 282: their ratios are not W/L | both sides alike up to the outputs; side 1 turned round in a 1:1 nfet mirror at ~1 nA |
| dcloop | False operating point at fast: vc at 0 V, stage 1 saturated, 150 uA injected in the dark | side 1 turned round at full current in a short lvt copy of its load: at low current the copy's ratio collapsed (DIBL at 1.5 V against 0.25 V on the load), so a cut-off side gave as much output as a saturated one | the turn-round moved after the division, so both sides are alike up to their long outputs and the transfer stays monotonic |
| dcloop | Coarse device leaked 0.5 uA in the dark at fast (85 C), 0.6 nA of added noise at tt | pfet_01v8_lvt W = 40 L = 0.5 at V_GS = 0 with V_th 0.23 V at ff, 85 C | coarse device and its diode pfet_01v8: 0.2 pA at fast |
| dcloop | Operating point aborted at slow ("Pclm is not positive") | the kit's nfet_01v8 bin at W = 0.42 um, L = 20 um has a negative Pclm at ss | the bias detector's pull-down stack at W = 1 um |
| dcloop | Loop held in reset at slow: vc tied to r, 100 uA not injected | supply detector (vdd/2.6 against an nfet threshold) tripped at ~1.7 V at ss, -40 C | divider vdd/2.2; trips below 1.62 V at slow, but only ~1.2 V at tt and lower at fast (not the ~1.5 V asked; open) |
| dcloop | 100 uA not reached at slow (57 uA, stage 1 saturated) | the pull-ups of the soft turn-on (100 kohm on ca and cg) took 12 of the 20 uA of the chain, and the regular-Vt coarse device needs cg near 0.2 V at ss, -40 C | threshold 7 uA with 300 kohm pull-ups and a 1:3 nfet mirror: 90 uA coarse plus 10 uA fine at vc = 0.17 V (slow, op) |
| dcloop | Attempt at the acquire margin at 100 uA: 21.9 deg at 11.6 MHz after the coarse chain was strengthened for slow (dcloop_loop, tt); 51.3 deg before it | the injectors' g_m spreads ~130x from the dark to 100 uA, and acquisition must reach tau <= 2 us in the dark, so at 100 uA the acquire crossing lands near 12 MHz, among the front end's and the coarse chain's poles | not fixed: a G_int that falls as the coarse injector takes over, or a slower coarse servo, are the candidates |
| dcloop | Systematic offset at s1 of -4.6 mV (tt) and -10.5 mV (fast), -1.0 and -3.5 mV at outp - outn (op, dev top) | the 1:1 nfet mirror at ~1 nA sees V_DS of 0.3 V on its diode and vc (0.9 to 1.25 V) on its output, and the two pfet outputs see 1.5 V and 0.9 V: ~7 % and ~4 % at L = 20 um in weak inversion | not fixed: cascodes that hold both sides of each mirror at the same V_DS |
| dcloop | fhp at slow with 100 uA: Z_T -7 dBohm, the operating point did not converge (gmin and source stepping failed) | at slow 100 uA needs vc = 0.17 V, at the edge of the coarse chain's range, and Newton from the dark solution does not reach it | not fixed; a plain ngspice op from scratch finds vc = 0.17 V |
| dcloop | eye_ambient fell from 155.9 mV (cell of commit 12e762b) to -42.4 mV at tt after the last coarse-chain and transconductor changes; -43.6 mV with acquisition forced off, -104.9 mV with the coarse device back on lvt; the dark PRBS eye is 280.6 mV and fhp at 100 uA is 3.0 kHz on the same cell | not found: the output jumps +0.46 V on the first 10 uA step and swings back to -0.12 V within 20 ns while the light stays on, so a fast large-signal effect at 100 uA, not the kHz loop; the suspects are the 300 kohm pull-ups and the 1:3 mirror of the coarse chain, whose nodes are slow at small excess currents | open |

The offset loop, second round (as above, with the la's second round):

| block | failure | cause | fix |
|---|---|---|---|
| dcloop | Coarse pfet_01v8 (W = 40, L = 0.5 or 1, also hvt) on vg beside the lvt fine device: it carried 0.8 to 13 uA where the fine device carried 3.4 uA (four corners, dc sweep of single devices) | W/L of 40 to 80 against 0.5: the Vth step between the types (~0.45 V) is smaller than the fine device's V_ov at the dark offsets' 3 sigma plus the coarse device's weak-inversion tail; at slow the window between 3.4 uA on the fine device and vg at 0.15 V is only ~0.35 V | coarse device driven from a chain: four fine-unit replicas on vg against nine pedestal units on vb_ib, the excess mirrored 1:6; the threshold sits on the I_b rail, which the la does not load, so no shared rail has gain into pd |
| dcloop | Track transconductor with a resistor-loaded preamplifier (gain 5.7 designed, 3.8 measured) ahead of a nA output stage: outputs at 35 to 60 pA, turnaround ratio 1.3 to 1.5 | G_int was divided between the stages, so the output stage ran at tens of pA, where leakage and the solver's current tolerance are tens of percent | no preamplifier; weak-inversion pair at 0.5 uA a side into self-cascoded 1:550 outputs at ~1 nA; systematic offset at s1 -0.30, 0.00, -0.17, -0.60 mV (tt, slow, slow_hot, fast, op, whole receiver) |
| dcloop | Operating point of the whole receiver failed at every corner with the loop closed (gmin and source stepping failed; the transient op left the loop in acquire) | the timer and the restart logic had DC paths: under gmin steps the weakly held timer and restart nodes sat at vss, which meant acquire, and the mode flipped as gmin fell | start pulses through capacitors onto nodes held at vss; the timer node discharged by its sink, so that vss means done; bias detector whose settled state is low; the supply detector kept off the preset; every operating point from 0 to 110 uA converges at the four corners |
| dcloop | Supply detector comparator: vok rose 40 to 60 mV of vdd after the bandgap crossing | the pull-up that holds the output high without bias (0.42/20 pfet on vss, ~0.6 uA) was as strong as the tail | pull-up from vb_ib through two 0.42/20 lvt devices (~40 nA), wider pair, a second gain stage; vok rises at 1.49 to 1.56 V (four corners, dc sweep) |
| dcloop | Operating point aborted at slow ("Pclm is not positive") | pfet_01v8 at W = 0.42 um, L = 20 um has a negative Pclm at ss, as the nfet | pull-ups of that size on pfet_01v8_lvt, which is clean at ss |
| dcloop | Re-entry never happened on the ambient step (eye record: vc unmoved for 30 us) | the restart pulse node was held at vss by a 100 um long nfet whose channel capacitance (~0.85 pF) swallowed the 60 fF kick (0.09 V) | 450 kohm poly to vss and 120 fF |
| dcloop | A 1 us, 1 mA burst started an acquisition and the overload eye fell to -70 mV (ovl probe bench, tt) | window comparator at ~0.1 V on fp - fn; the filtered burst reaches 0.166 V | two 2 uA tails joined by 180 kohm: 0.25 to 0.36 V at the four corners; overload eye 317.6 mV and no acquisition |
| dcloop | After the ambient step the loop left acquisition with od at -0.3 V and re-entered it every run (ambient_step, tt) | at 100 uA the acquire crossover (~7 MHz) lies in the data's band, so vc followed each run of bits and acquisition ended at the value of the last one | the acquire tails fade as the timer nears its end (a decade a microsecond), so vc keeps the mean; done now follows the fade |
| dcloop | The restart pulse was cut to ~1 ns and tm reached only 1.3 V | the pulse came from err AND done, and the timer it started took done low at once | done reaches the gate through a ~100 ns slow inverter |
| dcloop | Startup row missed: settle_a 130 us, settle_b 31 us (tt, schematic) | vc was preset to vb_ib while vb_ib (loaded by C_int) was still settling, the acquisition then spent its run slewing and faded out short; with the reference ramping with the supply, the fine injector's held V_SG no longer matched I_ped after acquisition | C_int hangs from vb_ib and the preset shorts it, so vc follows the bias and the reference with no work for the loop; the acquire transconductor drives both plates so that its current stays off vb_ib |

The limiting amplifier, second round (la alone with an ideal loop, and the receiver with the loop's first cut):

| block | failure | cause | fix |
|---|---|---|---|
| la | rxd toggled in the dark in 3 of 30 mismatch samples at tt (4 to 20 short pulses in 5 us; rxd_dark, receiver with the loop's first cut) | the detector's hysteresis halved its threshold while det was high, and the static offset at s3 (sigma ~22 mV from stages 2 and 3, which the loop does not null) plus the noise kept the rectifier above the halved threshold; in those runs the operating point had failed and fallen back on a transient one that started det high, so it never released | the rectifier is AC coupled to s3 (1 pF MIM, 0.5 Mohm, 0.5 us), so static offsets never reach it, and the hysteresis moved from the threshold voltage into the current comparison at di (assert at 1.5x the reference side, release at 1x); with det high the dark now sees noise alone |
| la | Detector hysteresis at fast read as almost nil (assert 0.2339, deassert 0.2323 uA; sigdet on the receiver, first round) | the deassert level was read from the last rxd edge; with -3 mV at outp - outn from the loop's first cut, the decision stopped toggling on the falling ramp before the detector released (the la alone shows 1.9x at fast) | the sigdet bench records det as well, and the hysteresis is read from det |
| la | The la's own bandwidth on the receiver was 59.7 (tt), 50.6 (slow_hot), 71.0 (fast), 51.0 MHz (slow) against 87, 74, 102 and 76 MHz for the la alone (la_ac dev bench, outp - outn to s4) | the offset loop's sense inputs (its transconductor pairs and error filter) load each s1 with ~0.13 pF, against the 30 fF allowed for in the la alone | 50 kohm in series from the la's stage 1 outputs to the s1 ports; the loop draws no DC current there, and its load stays off the signal path above ~25 MHz |
| la | la input offset 3 sigma 2.65 mV at tt (sigma 0.82 mV, la alone with an ideal loop, 30 samples) against the 2 mV for the whole residual offset | the nfet_01v8_lvt pair (5.46 mV um in the kit's mismatch model) at 80 um^2 | nfet_01v8 pair (3.36 mV um) 200/0.5 with a 200/1 tail: sigma 0.47 mV (tt and fast), |mean| + 3 sigma 1.57 mV at fast, 0.35 to 0.41 pF at each input; the bench capacitor falls to 0.08 pF. A wider nfet_01v8 pair (150/1, 230/0.5) costs 0.45 to 0.59 pF, and more degeneration (g_m R_S ~1.5) drops A1 to 2.2 at fast, under the loop's 3 |
| la | With the detector AC coupled, its assert level spread from 0.134 (slow) to 0.455 uA (fast) against 0.1 to 0.4 (sigdet on the receiver) | the coupling took away the help that the loop's -3 mV at fast had given the old DC-coupled rectifier, and two things follow temperature at the hot corners: the gain to s3 (g_m/I_D in stages 1 to 3, 53x at slow against 26x at fast from the la input) and the rectifier's n U_T when its threshold is a current ratio; the comparison at di was also soft, since its 2/4 sinks sat in triode at low di | stages 2 and 3 degenerated to g_m R_S ~2.5 on pairs in weak inversion (A2 A3 spread 1.22x, was 1.49x); the threshold is a voltage again (0.4 unit, ~12 mV) with hysteresis by a switch that shorts half of it, and a Schmitt trigger on di bridges the 0.5 us until the coupling follows; 8/4 sinks; rectifier 14/0.7 and mirrors 32/4 for ~15 % spread of the assert level over mismatch |
| la | The first switched-threshold detector released 5 to 30 ns after it asserted at tt (la alone, ramped PRBS) | the switch's gate swing kicked vref through its C_gs, and with the hysteresis waiting on the coupling (0.5 us) di hovered at the inverter's threshold with the pattern's ripple | 0.4 pF MIM from vdd on vref and vcmd, and a Schmitt trigger on di |
| la | Chain noise 31.9 (tt) and 36.9 nA (fast) once the loop's load was kept off s1 (la_ac dev bench, la 72 MHz at tt, 88 at fast) | the front end's input noise rises with frequency, and the la's poles were spread (s1 and s3 near 150 MHz, s2 and s4 near 450 MHz), so its skirt let through the noise above the band | gate capacitors for four near-equal poles; la 46 (tt), 39 (slow_hot), 55 MHz (fast) on the receiver, chain noise 24.5, 22.8 and 28.7 nA |
| la | The la's own bandwidth (>= 70 MHz at slow_hot) and the chain noise (<= 30 nA at every corner) cannot both be met: best 39.3 MHz at slow_hot with 28.7 nA at fast (la_ac, receiver, first-cut loop) | the la's poles are poly R times gate capacitance, and res_high_po spans 277 to 370 ohm/sq from fast to slow_hot, so the la is 1.35 to 1.40x faster at fast; with the front end's measured noise density (fe_noise dev bench), 29 nA at fast allows the la at most 60 (its present shape), 65 (four equal poles), 67 (second-order Butterworth) or 73 MHz (fourth-order Butterworth), and 29 nA at slow_hot at most 67, 68, 70 or 74 MHz | attempt 1 (first round): no band limit, la 74 MHz at slow_hot alone, 38.2 nA at fast. Attempt 2: loop's load isolated, no band limit, 88 MHz at fast on the receiver, 36.9 nA. Attempt 3 (kept): four near-equal poles, 55 MHz at fast, 28.7 nA, la 39.3 MHz at slow_hot. Meeting both needs a response near fourth-order Butterworth whose corner moves less than 5 % between slow_hot and fast, which a resistor-loaded la cannot give; the noise row is kept |
| benches | rxd at fast, 10 uA, read 0.189 UI of edge error, and at slow with 100 uA of ambient rxd never moved (rxd, receiver with the loop's first cut) | the deck's operating point failed in ngspice's hsa mode (Newton, gmin and source stepping all failed) and the transient operating point left the loop in acquire: at slow the outputs sat 390 mV apart for the whole record, at fast the acquiring loop followed the data; the same decks without hsa converge and give 0.0024 UI and 0 errors; with an ideal stand-in for the loop the operating point converges in hsa mode as well, and the first round's 0.164 UI at fast came from the same failure | open: in the loop's first cut; the la's benches start from the operating point as the plan asks |
| benches | Shorter records tried for run time: the sigdet ramp at 6 us in place of 8 us (0.5 uA peak) moved the assert level by up to 13 % (0.134 to 0.152 uA at slow) and saved ~8 % of the time; rxd at a 0.5 ns maximum step in place of 0.25 ns changed the edge error by up to 0.028 UI (0.0234 to 0.0515 UI, slow_hot, 1 uA) and saved ~25 % | the detector's integration lag and the PRBS phase under the ramp set the assert level; the edge times are quantised by the step | not taken: the figures must stay the same |

Run time of the receiver's benches (whole receiver, 336 MOS devices of
which 182 are in dcloop; ngspice spends about three quarters of a transient
in device evaluation, about 0.9 ms a Newton iteration):

| block | failure | cause | fix |
|---|---|---|---|
| benches | The sign-off of the whole receiver, four corners and the mismatch rows, came to an estimated 28 min of eight cores, over the 20 min aimed at for CI (bench times at tt on the receiver with the loop's second round) | transients of 5 to 23 us at maximum steps of 0.25 to 0.5 ns on the whole receiver: 20,000 accepted points and 75,000 iterations for the PRBS eye; the dark record is bound by its noise source's 2 ns breakpoints rather than by the step | attempt 1: KLU as the linear solver, 9 % less (the load, not the factorisation, dominates), not taken. Attempt 2 (taken): maximum step 0.5 ns for the PRBS, ambient and overload eyes (eye at tt 321.0, 319.6 mV at 0.5 and at 1 ns) and 1 ns for the wake and signal-detector records (assert 0.2003, 0.1989 uA at tt); the rxd bench stays at 0.25 ns, where its edge error moves with the step. Attempt 3 (taken): the ambient step at the corners other than tt, a record, runs outside CI (`make records-receiver`); the dark record at 1 and 2 ns gave the same 0 edges but only 5 % less time, not taken |
| benches | The CI took 47 min on eight cores (2845 s; the receiver's runs 9,700 and 7,400 core-seconds, the first clean-clone CI of 2026-12-24), against the 30 min aimed at with the frame benches and the 20 min of the receiver's first round | the start-up deck ran five receivers in one matrix for 130 us, each step paid for all five (480 to 620 s a corner in each run, 4,350 core-seconds); the rxd bench ran every case at the 0.25 ns step that only its edge error needs (150 to 190 s a case, 2,600); the dark noise's 2 ns pwl points were each a breakpoint, after which ngspice restarts from a short step, so the dark record took 18,000 points for 5 us at any maximum step (75 to 100 s a sample, 2,900 for 30 samples and four corners); the two runs had four cores each and the extracted run's tail left the other's idle | attempt 1 (taken): the start-up cases one after another on one receiver, each from power-off by altering its supply's and reference's ramps, the 1 us ramps for 31 and 36 us only: 43 s at tt in place of ~600, the same settling times (9.49 us at tt; 9.54 before). Attempt 2 (taken): rxd's error cases at a 0.5 ns step, the edge error's case (10 uA) at 0.25 ns, set by a row's parameter: 56 to 74 s in place of ~150, 0 errors as before. Attempt 3 (taken): the noise as a table in a behavioural source, which sets no breakpoints, at a 1 ns step: 28 s in place of 70 for one dark sample, 0 edges as before (a 1 ns step smooths the 2 ns table by < 0.1 dB at 70 MHz); frame_end reads the same table. Attempt 4 (taken): each receiver run may start eight simulations. Not taken: a 2 ns step for frame_start (52 s in place of 60, the same 2.2 us) and wake (114 s in place of 136, the same 13.16 us), where the bits' own edges set most steps; optran's first three flags off for dcloop_loop's acquire points (the 60 us transient op is itself the cost, 80 to 100 s a point at slow). After these, a clean-clone CI of commit 24ced5a with four cores a run took 27.9 min (machine to itself). Attempt 5 (kept): five cores to run E and three to run S, since run S's cores stood idle at the end: 29.6 min for the CI of commit 1ec542e (run E 1749 s, run S 1693 s), with three layout jobs on the machine beside it, so no gain is shown. Within the 30 min of the frame benches; the 20 min of the receiver's first round stays unmet |

Each new bench's run time at tt, one simulation on a loaded machine (the first clean-clone CI of 2026-12-24, every core busy; frame_end and rxd after the changes above, `signoff sim` at tt): frame_start 60 to 70 s a case (three cases); frame_end 81 s (14.25 us of record); acquire_offset ~3 s a sample (85 s for 30 samples at fast); dcloop_loop 152 s (451 s at slow, where the acquire points fall to the transient op); rxd 56 to 74 s a case and 118 s for the edge error's case; rxd_dark 39 s (fast, one sample); startup 43 s. burst 160 s (14.25 us of record at a 1 ns maximum step; signoff sim at tt, 2026-12-24, beside two other simulations).

The whole receiver in the sign-off (runs E and S of 2026-12-23, first full
run with the loop's and the la's second rounds; the figures before each fix
are from that run, the fixes' figures from `signoff sim` of the bench named):

| block | failure | cause | fix |
|---|---|---|---|
| dcloop | Start-up missed at fast: 19.05 us (run E) and 13.92 us (run S) against 10 us, late reference; tt 6.1, slow 8.5 us | during the whole acquisition both outputs sat 10 to 13 mV above their final values: vb_ib was 7 mV low (start-up deck cut to case c, fast, schematic). The acquire transconductor's second output, into C_int's far plate on vb_ib, left its mirrors' systematic imbalance (~1 uA: the PMOS copies into the NMOS diodes see twice the V_SD of those into vc and vb_ib, compounded through both mirrors) in the reference diode; the output's switch also kicked vb_ib at the end of acquisition | Attempt 1: the second output removed: start-up 5.93 us at fast (case c alone 5.9 us), but the acquire loop at 100 uA became conditionally stable (open-loop gain 2090 at DC with a right-half-plane pole near 300 Hz, 1.42 at -180 deg; the margin script read 388 deg; dcloop_loop, tt). Attempt 2: the second output at 1/2 and 1/4 of its width: the same conditional stability (margins read 380 to 398 deg before the modulo reading). Attempt 3: the second output 8 % and 15 % wider to cancel the imbalance: start-up 12.38 and 19.74 us at fast. Attempt 4: no second output, and C_int's far plate on its own replica of the I_b gate (vbr: half of xm3 on a vbn sink) with 40 pF of MOS gate to vss: loop margins 58.4 to 65.3 deg at the four corners (dcloop_loop), but start-up 10.14 us at fast and 15.97 us at slow_hot, since vbr, released with the preset, still slewed its 40 pF after the late reference. Attempt 5: vbr also tied to vb_ib during the preset: 19.12 us at fast and 18.93 us at slow_hot (100 us ramp, late reference). Kept: attempt 1, which meets the locked start-up row; the acquire loop's margin at 100 uA stays open in signoff/pending (dcloop_pm, read modulo 360 deg: 16.0 at slow to 28.1 deg at fast, run E) |
| benches | Residual offset missed at tt: mean -0.11 mV, 3 sigma 3.75 mV (run E), while slow, slow_hot and fast gave sigma 0.50 to 0.56 mV | two of the 30 samples at tt read -3.66 and +4.68 mV: their operating point had failed in ngspice's hsa mode (gmin and source stepping) and fallen back on a transient op, which leaves the loop, whose track time constant is ~600 us, far from its settled state; the bench averaged a 1 us transient from there. The same decks without hsa converged and read -0.47 and -0.21 mV | `rshunt=1e12` for every simulation of the receiver (1 pA a volt against the loop's ~1 nA track outputs): the five samples that fell back at tt converge and read -0.31 to 0.21 mV; itl1, gminsteps and srcsteps alone did not help. The offset and chain_noise benches read the operating point itself, which is the loop's settled state |
| la | Chain noise 31.0 nA at fast against 30 nA (run E; 22.7 to 27.0 at the other corners) | the la's last pole, which its band limit sets, was placed with the loop's first round | s4's gate capacitors 3.5/2 to 6/2: 29.2 nA at 5.5/2, 28.7 nA at 6/2 (chain_noise, fast) |
| benches | The loop's planted fault caught nothing: the f_HP bench stopped at tt ("out of interval", then an undefined vector), so the row gave no value there, while slow, slow_hot and fast read 547 to 697 kHz | with the loop's feedback positive the dark response has no -3 dB crossing below 1 MHz at tt | the fault is aimed at eye_ambient, which the patched copy misses at all four corners (-0.64 to -0.02 mV, `signoff sim` of eye_ambient on the patched copy) |
| benches | The post-amplifier swap caught nothing: the model bench's fit stopped at three corners ("g_m has no phase lag in the band") | on the receiver the swap also turns the offset loop's feedback round | the fault is aimed at eye_tt on the transistors (-270.2 mV at tt on the patched copy); doc/model.md |
| benches | Start-up 16.13 us at tt in run E (case d: 100 us ramp, late reference); 7.0, 7.25 and 5.91 us at slow, slow_hot and fast, and 6.07 us at tt in run S (.ci/run, 2026-12-23) | a 60 ns runt on the loop's timer output (done high, acq low and back) at 116.0 us kicked vbn up 7 mV and vb_pa down 7 mV, and both outputs 22 mV up for 150 ns; the same netlist with case d alone, and the whole deck with gear integration, show done rising cleanly at 116.4 us with no kick, so the runt is taken for the trapezoidal rule's ringing on the timer's Schmitt trigger in the five-receiver deck | the start-up deck integrates with gear: 6.06 us at tt in run E's netlist (case d 6.06 us) |

The end of a frame (the la's end-of-frame reset and the frame_end bench;
dev variants of frame_end on the receiver with today's loop, and the la
and bias alone):

| block | failure | cause | fix |
|---|---|---|---|
| benches | The first frame_end deck, without input noise, showed no late rxd edge on the la without the reset either (dev variant: lead at the frame's mean, loop timer forced high, tt) | after the frame the decision stays low until s1 is back near balance; without noise it toggles there only if s1 crosses stage 2's offset, so a noiseless record cannot show rxd passing noise | white input noise over the whole record, of the density that rxd_dark takes from .noise (3.50 pA/rtHz at tt), from an 11.2 us record of the same generator |
| benches | The dev variants did not show the fault at tt and fast: without the reset, det fell by itself 0.77 us (tt) and 0.63 us (fast) after the last bit, before the decision toggled; with it, 0.42 and 0.39 us after | stages 2 and 3 limit while s1 is more than ~10 mV from balance, so the coupling sees one step that decays in 0.5 us, and the forced acquisition brings s1 near balance only after ~3 us (tt); at fast its own null holds s1 at -8 mV, so the decision never toggles | none in the la: the reset does not hang on how the loop brings s1 back; the frame_end row judges it once the loop acquires on det |
| la | Dev variant at slow, with the reset: 36 late rxd edges, the last 2.83 us after the last bit (44, the last 2.86 us after, without it); det fell 0.47 us after the last bit, rose again 1.74 us after it and held for 1.1 us | the forced acquisition's own null holds s1 at +14 mV at slow, so the loop brought s1 past balance at ~25 mV/us; s3 swung through its linear range while the reset held, the coupling stored the swing (0.1 V across ap, an), and once data rose and released the reset the detector took the stored step for a signal. The la and bias alone (la_return dev bench: s1 brought back from -40 mV with tau 1 us to a final offset past the decision threshold, noiseless): det stays low up to 2 mV at the la input (~8 mV at s1) at slow and slow_hot, 4 mV at tt and 6 mV at fast, and rises from 2.5, 5 and 8 mV | not fixed in the la: the redesigned loop has one null, where stage 2's offset (~1 mV sigma at s1) is the final offset; the tolerance above goes to the loop as a limit on where its return ends. Attempt 1: ap and an shorted through the whole reset: 6 mV at slow, but the reset holds at the operating point in the dark (data low at all four corners), so the coupling would load s3 in every .noise and .ac bench (chain_noise). Attempt 2: the short only for ~30 ns as data rises out of the reset (pfet 4/0.15, timed by half a vbn unit into 0.17 pF): 6 mV at slow, but the stored charge goes back into s3 when the short closes, and the record of the reset showed data falling back for a few ns after every release (la_reset, tt); with a 1/0.15 device, 4 mV |
| benches | frame_end's measurement refused its own record ("the record ends before the time after the last bit that it must hold") | the deck stopped exactly at the end of the stimulus's tail, and the record's last time came out a rounding below it | the deck runs to 11.25 us, and the check allows 1 ps |
| benches | Operating point of the dev variants failed at tt (gmin and source stepping) and fell back on a transient one, with the la with and without the reset | the loop's timer forced high from t = 0, as the dev variant needs; at fast it converged | dev figures only; the committed frame_end deck forces nothing, and its operating point converges (tt) |
| la | frame_end on today's loop (dark lead, as committed): 109 late rxd edges, the last 1346 ns after the last bit (tt) | the frame is never acquired, so the decision threshold stays at the frame's "0" level, the dark; after the frame the noise toggles the decision, the reset (which waits for the decision to stay low) never holds, and det, its threshold halved, stays high for 1.35 us | open: the loop's acquisition on det moves the threshold to the frame's mean, and a frame's end then leaves the decision low; a frame that ends before its acquisition has settled would still pass noise for about 1.3 us |

The offset loop's injection cell (cells/injector.spice; the cell alone on a
bench bias, benches/injector.sp, and the receiver with the cell on in_m
and in_d under a DC-closed, AC-open servo on vg):

| block | failure | cause | fix |
|---|---|---|---|
| injector | Noise from inj 3.6 nA (tt) and 4.6 nA (fast) with the low-pass at ~130 kHz, against 3 nA (cell alone, .noise, 100 kHz to 35 MHz) | the output device alone is ~2 nA; R (4kTR at 18.6 kohm), the two OTAs and the copy put ~10 pA/Hz^0.5 at pd, and a pole at 150 kHz passes the whole 100 to 150 kHz of the band; a lower R costs ~100/(g_inj R) uA through R at 100 uA, more OTA current breaks the 20 uA in the dark | two near-equal poles instead of one (least noise for a given phase lag below 20 kHz), track -3 dB 53 to 66 kHz: 1.9 to 2.8 nA alone, 2.0 to 2.9 nA in the receiver. Open: the plan asks ~150 kHz |
| injector | With vg below vb_ib the output stuck at 0.19 uA (tt) and 0.61 uA (fast) instead of 0 | the active diodes' followers (lvt nfet, body on vss) keep ~0.55 V of V_GS when the diode starves, and the fine lvt output conducts at that V_SG | followers in a deep n-well, p-well on the source, 20/1: 45 nA at fast |
| injector | Then a floor of 0.9 uA at tt | b's class-A sink (0.19 uA) was under I_0 (0.37 uA): b stops following vg before I_ctl reaches zero | b's sink at twice I_0 |
| injector | I(inj) at vg = vb_ib 1.55 (slow) to 3.1 uA (fast) | the OTAs' systematic offsets add (a's output at an nfet V_GS, b's at vdd - V_SG of its pfet shunt) and their lvt pairs lose gain to DIBL | self-cascode pairs, lvt loads degenerated by 68 kohm, b's shunt driven through an nfet at xm2a's density: 1.83 to 2.29 uA, within 5 % of I(ped) |
| injector | OTA diode side in triode at slow_hot (V_SD 31 mV) | degeneration drop (0.38 V) plus the load's V_GS above the pair's source | lvt loads, ~0.2 V drop |
| injector | g_inj 28 % low at 100 uA at slow_hot | the copy of I_ctl (xcp) in triode: its drain f falls by the coarse valve's V_GS below the replica level | wider valve and more bias on its gate, xm2a and copy 6/4 and 3/4: -11 % |
| injector | A tail steal (a copy of I_ctl taken from each OTA tail) left the 100 uA supply unchanged | it only diverts the tail source's current to vss | removed; the overhead at 100 uA stays ~49 uA against ~30 (open) |
| injector | The control current oscillated near 4 MHz in the dark at every corner; the ac sweeps through the low-pass had not shown it (a transient step of vg found it) | in the dark both shunts' g_m are far below 1/R, so a and b moving together meet no resistance: each OTA loop is an integrator on a bare node | a 20 kohm and 3 pF MOS capacitor from a and from b to vss: overshoot under 1.45 and settling under 300 ns for small steps, four corners |
| injector | At start-up a stayed near vss with oa held high | a's overshoot below vb_ib starves xoa's diode side, whose tail then all goes to oa | an lvt pfet from oa to vss gated by a (off in the working range), with the damping above |
| injector | In acq the response peaked 1.6 to 2.5 at low currents and at the overflow | the followers' 1/g_m (~185 kohm) against the 6 pF behind 17 kohm left the diode loops underdamped | follower bias raised in acq only (switched vbn copies), 33 kohm left in the first section: peaking under 1.3, -3 dB 0.67 to 0.79 MHz |
| injector | After a large vg step f and c fell to vss and the copy stayed in triode for ~10 us (slow) | the follower can only pull its gate up, and the low-pass capacitor behind the first resistor holds it | lvt pfet pull-downs from each diode gate, gated by the diode's drain: ~2 us (slow, acq) |
| injector | With en low the cell drew 0.13 mA (slow) and 0.3 uA (fast) | the new pull-downs against the gate pull-ups, then their leakage at fast | pull-ups on the diode drains and nfet cuts on the pull-downs: 1.1 nA (tt), 4.2 nA (fast) |
| injector | ngspice stopped ("could not find a valid modelname") on the 6 pF MOS capacitors | lvt 24/30: the kit's lvt bins end at L = 20 um | 36/20 |

The offset loop, third round (acquisition on the detector, one null for
both modes, the injector cell; dev decks on the receiver with the TIA pair
extracted, tt unless said, and `signoff sim` of the bench named):

| block | failure | cause | fix |
|---|---|---|---|
| dcloop | Null of the transconductor 8 mV off at s1 in track (transconductor alone, vc held, tt) | the slew path's lvt copies into vc leaked with their gates at the rails, a third of the ~3 nA that the track outputs carry | the copies over acq switches of regular Vt, so two off devices are stacked; null 0.1 to 0.3 mV at the four corners |
| dcloop | The supply detector read vdd low at slow and held the loop in reset (op) | a new node sb and an instance xss2 in the slew path took names that the supply detector already used | renamed; the cell's instance and node names checked for repeats |
| dcloop | The slew path's up side gave nothing | its pfet_01v8 excess diodes need V_SG ~1 V at W = 2 um (V_th 0.99 V), which left the pair's drains below their sources | lvt diodes and copies |
| dcloop | The slew path's dead band vanished at fast: 3 uS of slope through zero and a 5 to 16 nA pull at balance | the fixed sources (lvt 2/4) sat in triode 0.15 V below vdd, and the lvt excess diodes conduct there at 85 C | fixed sources 40/1 in weak inversion (a ~30 mV drop), excess diodes 1/4: dead inside +-0.3 V at every corner, 0 nA at balance |
| dcloop | A 1 uA frame after the dark overshot its mean (vc - vb_ib 3.3 to 3.9 mV against 2.0 mV) and took 4.26 us at fast; frame_end showed 24 late rxd edges as the loop rang after the frame | side 2 of the transconductor turned round in a 1:1 nfet mirror at its ~3 nA output; its node sits at g_m/C ~ G_int/C_turn, 11 kHz in track and 110 kHz in acquire, next to the crossings, so the loop carried a doublet and a slow tail | attempt 1: the turn-round at the side current with ratios as counts of 4/4 units (1:160 pfet, 1:160 nfet): null 2.4 (tt) to 6.0 mV (fast), since the pfet and nfet ratios differ by ~6 %; self-cascoded diodes left it there. Attempt 2: C_int floating, each side sourcing into one plate and sinking from the other through the full-current turn-round: the plates' common mode ran to the rails under data. Attempt 3: larger outputs (3.6/60) on the single-ended loop: the acquire margin fell to 32 deg from the outputs' channel delay. Kept: C_int floating between vc and vr, the two sides' pfet outputs one into each plate and nfet sinks that carry only the common mode under a servo on vb_ib; no turn-round in the signal path; margins 80 to 82 deg (track) and 67 to 74 deg (acquire) with a stand-in injector, frame start 1.44 to 2.34 us at 1 uA |
| dcloop | Acquisition faded within 1 us of its start at slow (-40 C) | the fade's follower and devices were regular nfets: tf = tm - V_GS(~0.9 V) fell under the fade devices' threshold at once | lvt follower and fade devices: ~4 us (slow) to ~7 us (tt) of full acquisition |
| dcloop | Start-up 11.7 us, late reference (tt) | the preset shorted vc to vr and vr to vb_ib; as vb_ib fell at the reference's arrival, vc lagged through the two switches and left a 26 mV differential at the release | both plates to vb_ib through like switches |
| dcloop | Ambient step: rxd not right again within the 22 us record (tt) | the acquisition faded and waited for done before each re-entry, so the slew ran at full strength only part of the time | no fade while the window comparator flags a large filtered error; the record runs to 28 us: 18.4 us (tt) |
| dcloop | With the injector cell, start-up 39 us (1 us ramp), 15 to 19 us for the other cases (tt) | the injector's control path settles 3 to 6 us after the bias, slower than its pedestal; the loop chased it and then undid it; the plates' common mode lagged vb_ib by up to 0.24 V behind 5 pF of gate each | the preset held ~2 us past the bias, the fine output fed from the pedestal's diode while it lasts, the injector's low-pass fast through it, small preset switches and 2 pF on each plate: 0.5 us (1 us ramp) and 5.9 us (late reference) in the dev decks |
| bias, la | Both outputs jumped 5 to 18 mV together whenever the la's decision flipped in the dark, and once at done (start-up, five receivers in one deck) | the la's end-of-frame timer sank from zt through four vbn units whose gate charge kicked vbn when zt jumped; vb_pa's sinks copied vbn, so the kick reached both outputs | the timer's gates behind 90 kohm and 1 pF; vb_pa's sinks on a rail of their own (vbp), mirrored from vb_ib as vbn is; ~4 pF on vbn and on vb_pa |
| benches | The TIA loop bench stopped: "loop gain is not positive at low frequency" (tt) | the offset loop now crosses at 10 to 15 kHz with its injector's low-pass near 60 kHz, and below 1 MHz it adds its own turn to what the probe reads | the loop bench's sweeps start at 1 MHz, far above the offset loop and far below the TIA's crossing |
| benches | The offset loop's margin in acquire read 25 deg with the loop broken at vg (tt, stand-in injector) | the gain was read against ground, while the injector reads vg against C_int's other plate, which moves with vc | both sides of the break read against that plate |
| benches | The dcloop_loop bench wrote its 5 uA case as loop_track_5E-06.txt | signoff rewrites number tokens in the deck, the control block's loop words too | levels as plain numbers times 1e-6 and file names dark, amb5, amb30, amb100 |
| dcloop, injector | Start-up with the late reference 12.1 us at slow (cases c and d; 5.9 to 9.2 us at tt, 8.8 at slow_hot, 6.3 at fast; signoff sim of startup) | the injector's control path (two OTAs, the I_0 units at ~40 nA, the active diodes) settles 3 to 6 us after the bias, slowest at slow; released early, the loop chases it and undoes it; held longer, it is released with the fine diode's gate still 34 mV off the pedestal's | attempt 1: no hold, the loop chased the control path: 12 us at tt, 39 us on the 1 us ramp. Attempt 2 (kept): the preset held ~2 us past the bias (5 us at slow, where the vbn copy is weaker) with the fine output fed from the pedestal's diode: tt 5.9 us, slow 12.1 us. Attempt 3: the hold shortened to ~1.4 us with a 1 uA copy: slow 11.3 us, tt 9.7 us. Open in signoff/pending; the fix belongs in the injector's start-up |
| dcloop | Residual offset 2.19 mV (tt) and acquire offset 2.04 mV (fast), mean and 3 sigma of 30 samples, against 2 mV (run E of the clean-clone CI of the previous commit) | the null at s1 is the V_T mismatch of the transconductor's lvt loads (40/4) and outputs (2.4/20) and of the common-mode sinks (2.4/20), all in weak inversion: 0.72 mV sigma at outp - outn (tt), of which the la's input pair holds ~0.45 mV | attempt 1: loads, outputs and sinks at four times the area (80/8; 4.8/40 as two 20 um pieces): 1.67 mV (tt), 1.84 mV (fast), sigma 0.54 mV; but the sinks' ~3 pF more on cn slowed the common-mode servo, and a 1 uA frame's acquisition overshot and lost det (frame_start_1u beyond the 5.46 us record, tt). Attempt 2: loads and outputs at four times the area, sinks as before: residual offset 1.74 (tt), 1.94 (fast), 1.80 mV (slow_hot), acquire offset 1.79 mV (fast), frame_start_1u 2.04 us (tt); but the acquire margin in the dark fell to 44.4 deg (tt; the outputs' 40 um channel adds its delay at the crossing, and a one-level dev deck gave 52, 51, 41 deg with the old cell, the loads alone and the outputs alone at four times), and start-up grew to 11.2 us (tt) and 13.6 us (slow) as the acquisition rang. Attempt 3: the loads alone at four times: residual offset 2.38 mV (fast). Kept: attempt 2 with the acquire tail at 9 tenths of the unit in place of 12: acquire margin 51.1 deg (tt), start-up 9.54 us (tt) and 12.22 us (slow), frame_start_1u 2.12 us (tt) and 2.72 us (slow) (signoff sim of the bench named, run E's configuration) |
| benches | dcloop_pm gave no value at slow: "loop gain 0.0076 at 1 Hz is not above one" (track, 30 uA; CI of the previous commit) | from a cold start at 30 or 100 uA, Newton, gmin and source stepping fail at slow, and ngspice's 10 us transient fallback stopped with C_int still slewing, the track copy's s1 at a rail and its timer mid-way; the state found depended on the analyses run before | attempt 1: each level reached by a DC sweep of the light from the last: each sweep starts with a cold operating point of its own, so nothing changed. Attempt 2: a 60 us transient op (optran) from power-up: the acquire copy settled at every level, the track copy not at 100 uA (its own timer re-entered acquisition, C_int slewed at ~4 mV/us, outp - outn +0.39 V after 60 us). Attempt 3: acquisition forced, then released through an RC in the bench: the release kicked C_int, and the track copy at 100 uA was still unsettled at slow. Kept: each copy on a supply, reference and light of its own, solved alone with the other switched off; the track copy by Newton and gmin stepping, the acquire copy by a 60 us transient op with its acquisition held: 52.5 deg at slow (least of the eight points; signoff sim of dcloop_loop at slow, run E's configuration), 50.6 (tt), 54.2 (fast), 57.0 deg (slow_hot). The bench takes about 6.5 min at slow on one core |
| dcloop | Power-up with 100 uA of ambient light at slow: after 60 us the loop still slewed, outp - outn at +0.39 V (dcloop_loop's track copy, transient op, slow) | the bench, not the loop: its forced acquisition and RC release kicked C_int, and the slew that followed was of that kick | a natural 40 us transient at slow (a dev deck: 100 uA of idle light from power-up, then a 10 uA frame) ended its acquisition cleanly; the bench now solves each copy alone (row above); power-up under 100 uA of ambient light became a row of its own later (startup_ambient, next table) |
| la | frame_end missed at slow_hot: 36 late rxd edges, the last 4.2 us after the last bit (run E of the clean-clone CI of 2026-12-24, loop with its transconductor at four times the area) | the frame ends inside its acquisition; the loop brings s1 back to balance only as acquisition ends (~3.4 us after the last bit at slow_hot), stage 3 then swings across its range, and the detector's coupling (0.5 us) still carried that swing when the reset let go at acq's fall and the noise raised the decision: det rose again for ~0.4 us | the reset held ~1.5 us past acq's fall (ah: a 1 pF node charged while acq is high and run down by ~0.6 uA after it); the record's tail of the dark lengthened from 5.1 to 8.1 us so that it covers the reset's release: 0 late edges at all four corners, the last edge 8.0 to 9.0 ns after the last bit (signoff sim of frame_end, run E's configuration) |
| dcloop | 10 uA of data on 300 uA of ambient light, three times the specified 100 uA, not received at tt: eye 11.8 mV, rxd high on every bit, 128 bit errors (signoff sim of eye_ambient and rxd at tt, 2026-12-24); the first loop had received it | in the operating point the loop's control voltage vc sits at vdd from about 250 uA (1.745 V at 200 uA, 1.799 V at 250 uA, 1.8 V at 300 uA), so above that the loop leaves the rest of the light in the TIA: outp - outn 2.8 mV at 200 uA, 41 mV at 250 uA (still received, eye 170 mV), 476 mV at 300 uA | open, no attempt on the circuit yet: rows eye_ambient_300 and rxd_errors_ambient_300 stand in signoff/pending; next: a lower resistor in the control current's voltage-to-current stage, with the loop's gain and margin rechecked at every ambient level and corner |
| dcloop | With en held low from power-up the receiver drew 111.6 uA at tt and 175.5 uA at fast, dark and at 100 uA alike, against 0.028 and 5.79 uA with en falling after operation (supply_off with two receivers added, run E's configuration); power-up under 100 uA of ambient light did not settle within the 110 us record at slow and slow_hot, 77.3 us at tt, 38.6 us at fast (startup_ambient, run S's configuration; `signoff sim`, 2026-12-25) | the error inverter xfe was placed backwards: its input was errb, which nothing drove, and its output fought the window comparator's NAND on err, so err sat between the levels with a crowbar current through both gates, and the fade hold and the re-entry gate worked from it. The power-down bench started from an operating point with en high, which left errb near 0 V where the two gates agree, and the start-up and wake benches were dark | xfe takes err and drives errb: 0.026 uA at tt and 5.80 uA at fast with en low from power-up; power-up under 100 uA settles in 26.6 (fast) to 63.8 us (slow_hot); supply current with en high 2.66 mA at tt, 0.15 mA less (the crowbar current). Rows idd_off_powerup (four) and startup_ambient added |
| benches | Once the error inverter was mended, the sigdet bench gave no value at fast: the detector never asserted after the step (run S of the clean-clone CI of commit 4c07080) | with the fade working, the loop held its null in the rest before the step, the decision stayed low, and the la's end-of-frame reset tripped and held until 1.5 us past the acquisition that the ramp's assertion had started (acq fell at 18.1 us, the step came at 18.5 us and the record ended at 19.5 us). Before, the acquisition never faded, the decision toggled in the rest and kept the reset from tripping | the rest before the step from 1 to 5 us, so that the step is a frame from idle at every corner, and the record to 23.6 us: assert levels unchanged (0.135 to 0.325 uA), attack 48 to 82 ns (signoff sim of sigdet, run S's configuration, 2026-12-25) |
| benches | Then acquire_offset read 8.23 mV (mean and 3 sigma, 30 samples at fast) against 2 mV, one sample at 13.9 mV (run E of the same CI) | Newton failed in 15 of the 30 samples, and ngspice's transient op, 10 us by default, ended with that sample's C_int still short of the null; the error window's logic is now driven, and it changes Newton's path. A nodeset on err and errb (attempt 1) left 15 samples on the fallback and two at 65 and 77 mV | a 60 us transient op from power-up (optran), as the loop-gain bench already uses: -1.72 to +1.59 mV (signoff sim of acquire_offset at fast, 30 samples, run E's configuration, 2026-12-25) |
| dcloop | Ambient step from 0 to 100 uA at slow and slow_hot: rxd not right on every bit by the end of the record, 27 us after the step (the ambient_step bench at those corners, run S's configuration, `signoff sim`, 2026-12-25, with the error inverter as it was and as mended alike; 18.5 us at tt and 13.9 us at fast) | not analysed yet; the record is the bench of the tt row, and power-up under the same light takes 41 to 64 us at slow and slow_hot (startup_ambient) | open: the record must be lengthened to judge the 100 us aimed at for the ambient step at those corners (make records-receiver) |

| benches | The CI took 45.1 min (commit b7c5644, exit 0) once the post-amplifier, buffers, header and bias were extracted in run E: run E 2273 s of rows and 406 s of faults, against 1501 and 248 s before | the extracted blocks are finger by finger (the header alone 100 devices, the post-amplifier 58), so each receiver simulation in run E has many more devices | open: not yet tried; next: merge parallel fingers in the extracted netlists is not signoff's to change, so rebalance cores toward run E and shorten its longest records. The clean-clone CI of commit 4c07080 took 51.8 min (run E 2619 s of rows, 458 s of faults) with startup_ambient and two more supply_off receivers added |
