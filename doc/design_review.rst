Design review
=============

The plan was reviewed against the specification before any design work, by
working concrete cases through it. The table keeps each finding, its
severity, the fix taken into the design, the test or run that covers it and
where it stands. Findings S1 onward come from a second reading of the plan,
and C1 onward from a review of the first circuit.

Figures in the state column are from the runs of 2026-12-23 that the
README names: run E (``signoff run signoff/regainlift.toml``, the TIA pair
extracted from its layout, the other blocks on their schematics) for the
rows that the specification judges after extraction, run S (``-D
core=schematic``) for offset, A0, supply current and the core headroom, and
run L (``signoff run signoff/tia_pair.toml``) for the layout itself.
Findings L1 onward come from drawing the TIA pair, and N1 to N5 from the
review of the receiver (offset loop, limiting amplifier, power-down); P1 to
P4 from the review of frames that start after idle and end into it.
Runs E2 and S2 are ``signoff sim`` of a row's bench alone in run E's and
run S's configurations (2026-12-25), once the offset loop's error inverter
was mended; N6 records that fault.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 24 19 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - An ideal -A0/(1+s/w_A) core in the model ignores R_D in the loop,
       Miller C_gd and the buffer pole, so the model's bandwidth sits about
       11 % high at tt, 2 pF
     - major
     - model core as g_m into R_out, C_out; C_F across R_F; buffer pole;
       parameters from four-port block runs, with the coupling between the
       two cores (doc/model.md)
     - model_bw row
     - met: model_bw -6.3 to -3.1 % over the four corners on the
       receiver, run E, CI of 2026-12-24, commit 24ced5a (-1.5 to -2.1 % on the front end before the
       loop)
   * - R2
     - A post-amplifier load at half length moves the model eye only from
       285 to 215 mV, so the planted fault fails nothing
     - major
     - planted fault swaps the post-amplifier outputs inside its cell, which
       the model carries into a negative eye
     - faults check with the model_eye row, then with eye_tt
     - met on the front end alone (model eye -286 mV, run E before the
       loop); on the receiver the swap turns the offset loop round and the
       model bench's fit stops, so the fault is aimed at eye_tt on the
       transistors and caught there (run E, 2026-12-23); the model's sign
       check waits for the model to hold the loop (doc/model.md)
   * - R3
     - Once tia_pair is drawn, offset, a0 and idd, set on schematic
       transistors, would only be judged extracted
     - major
     - a second models run with the core on its schematic, through the
       [vars] switch core (signoff/core-schematic.toml)
     - ``make signoff`` runs signoff/regainlift.toml with the core extracted
       and with ``-D core=schematic``
     - both runs built; run S: offset -9.3 mV, a0 16.9, idd 2.13 mA
   * - R4
     - The worst bandwidth is at ss, 1.62 V, 85 C, resistors high, which no
       corner ran
     - major
     - corner slow_hot
     - every row at slow_hot
     - met: bw 92.8 MHz there on the receiver (run E)
   * - R5
     - The crossings ran only the shortest bench, whose row is at slow only;
       ff, 85 C, res high puts out_m near 0.22 V
     - major
     - crossings run ac, loop, headroom and prbs; vcn tracks V_GS1
     - crossing runs of crossings/regainlift.toml, outside CI
     - met: ``make crossings``, all six crossings with the TIA pair
       extracted, every row met; least bw 72.5 MHz, least A0 10.9, least
       core headroom 83 mV (doc/crossings.md)
   * - R6
     - The supply bench printed a negative current
     - minor
     - print -mean(I(VDD))
     - idd row
     - met: idd 2.66 mA at tt for the whole receiver (runs E2 and S2,
       2026-12-25)
   * - R7
     - The start-up row passed a circuit stuck at a rail: settling measured
       against the run's own end, and an ideal reference sink pulls iref
       below ground
     - major
     - final values from .op; ramps of 1 and 100 us; reference with the
       supply and 5 us late; reference through an nfet mirror
     - startup row; tests/test_settle.py
     - open at slow: 12.26 us in the dark with the reference 5 us late
       (signoff/pending; 6.3 to 9.6 us at the other corners), runs E2 and
       S2, 2026-12-25; a stuck
       output reports a time past the run (test)
   * - R8
     - Post-amplifier pair and tail saturation at slow was claimed but
       measured by nothing
     - major
     - headroom bench, dark and at 10 uA
     - headroom row; core_headroom and source_headroom project rows
     - met: 211 mV at slow (run E); core_headroom 107 mV at slow_hot
       (run S) and source_headroom 456 mV at slow (run E); CI of 2026-12-24, commit 24ced5a
   * - R9
     - A0 is r_o-limited in this kit: a plain stage gives about 6 to 10 at
       slow
     - major
     - nfet_01v8 cascode on M1, after a sweep
     - char/nfet_sweep.sp; a0 and a0_without_ib rows
     - met: a0 17.1 at slow; 13.7 with I_b off (run S); 16.9 on the drawn
       pair alone (run L)
   * - R10
     - pfet_01v8 has \|V_th\| about 1.16 V at ss, -40 C, so a pfet_01v8
       pair, follower or cascode cannot run at 1.62 V there
     - critical
     - pfet_01v8_lvt for the pair, the followers and the I_b stack
     - char/pfet_vth.sp; headroom rows
     - met: \|V_th\| 1.12 V (pfet_01v8), 0.67 V (lvt); every margin
       positive
   * - R11
     - C_T left out M1's capacitance, and R_D adds to R_F in the input pole
     - major
     - the cascode keeps L short and removes most of the Miller term
     - bw row at every corner, extracted
     - met: 92.8 MHz worst, at slow_hot, with the pair extracted (run E)
   * - R12
     - M1's flicker noise through C_T does not die out by 35 MHz; its share
       was unknown
     - minor
     - .noise of one TIA alone before the sizing froze
     - char/tia_noise.sp; noise row
     - run: 4.4 to 4.6 nA rms of about 10 nA per TIA; noise 17.6 nA worst
       (run E)
   * - S1
     - At ff, 85 C, 1.62 V with resistors high, out_m was estimated at
       0.20 V; a vcn replica fed from I_ref would miss the fall in I_D1 and
       put the cascode in triode, with A0 near 5 and 25 MHz
     - major
     - the vcn replica is fed through six R_D units, so it follows I_D1;
       the crossing is in crossings/regainlift.toml
     - headroom, ac, loop, openloop and prbs at that crossing
     - does not hold for this sizing: in the crossing run, on the
       schematic, out_m sits at 0.41 V, M1 103 mV and its cascode 124 mV
       above saturation, A0 11.7, 68 MHz, 74 deg, eye 354 mV, because V_GS1
       sits near 0.70 V, not 0.48 V
   * - C1
     - The headroom bench read M1, its cascode and the I_b stack by device
       probes, which extraction renumbers, so on the drawn core the
       core_headroom row could no longer be measured
     - major
     - the TIA core's probes moved to benches/headroom_tia.sp, run with the
       core on its schematic only; the rest stays in benches/headroom.sp
     - core_headroom (schematic-core run), headroom and source_headroom
       (both runs)
     - met: 107 mV (run S), 211 mV and 456 mV (run E) worst, CI of 2026-12-24, commit 24ced5a
   * - C2
     - The bench photodiode had no junction. A 1 mA burst drove pd to about
       -12 V at tt, and outp - outn read -570 mV (overload bench without
       the junction, schematic), a strong input read as a zero
     - major
     - junction diode in the photodiode model, clamping near -0.6 V, with
       no capacitance of its own
     - overload bench and its eye_overload row; ac, noise and prbs
       unchanged at tt
     - met: eye_overload 248 mV worst (fast, run E, CI of 2026-12-24, commit 24ced5a); ac, noise and prbs at
       tt (``signoff sim``) read the same with the junction as without it
   * - L1
     - The interleaved resistor units couple: 18.8 fF between the inner
       nodes of the R_D and R_F chains lifts the bandwidth at tt from 105.7
       to 113.8 MHz, a high-frequency path that no schematic shows
     - minor
     - none: it adds bandwidth, not peaking; kept as drawn, and the
       extracted runs judge it
     - bw, pm and eye rows in run E and at the crossings; the capacitor
       groups taken out one at a time in a copy of the tt ac deck
       (doc/layout.md)
     - met: peaking under 0.001 dB at tt (the layout notes' run), main loop
       phase margin 62.4 deg worst (run E, CI of 2026-12-24, commit 24ced5a)
   * - L2
     - A layout whose dummy cascode gate is strapped to vb_ib would bias the
       dummy's I_b stack wrongly and still simulate with a plausible offset
     - major
     - LVS against cells/tia_pair.spice on every run
     - planted fault tests/cases/faults/lvs_cascode_gate.patch, caught by
       lvs in run L
     - met: caught (run L)
   * - N1
     - A loop G_int of 1 to 3 uS puts f_HP far above 50 kHz at 100 uA of
       ambient light, where the coarse injector's g_m is 0.5 to 1 mS, and
       a 30x acquire cannot then meet start-up
     - critical
     - G_int sized from the f_HP row at 100 uA (tens of nS) into a 20 pF
       MIM C_int; V_c preset to a replica injector while the timer is in
       reset; acquisition raises G_int about 100x in the dark
     - fhp rows (dark and 100 uA), dcloop_pm rows (track and acquire),
       startup row
     - met for f_HP (8.2 to 11.9 kHz, the worse of the dark and 100 uA) and
       for the loop's margin (least 50.6 deg over track and acquire at 0, 5,
       30 and 100 uA, every corner, after the loop of section 9.6), run E;
       open for start-up at slow: 12.26 us against 10 (signoff/pending), runs
       E2 and S2, 2026-12-25
   * - N2
     - A bias-derived acquire timer ends acquisition in the middle of a
       slow supply ramp, and the track loop then lags the pedestal
     - major
     - the timer stays in reset until the bias is up and vdd is above
       about 1.5 V, and acquisition is re-entered while the filtered loop
       error is large
     - startup row (1 us and 100 us ramps, late reference); ramp_1ms record;
       ambient_step row
     - start-up met at tt, slow_hot and fast (6.3 to 9.6 us) and open at
       slow (12.26 us, signoff/pending), runs E2 and S2, with the timer held
       by the supply and bias detectors; ambient step recovered in 18.5 us
       (tt), and rxd right on every bit 0 us after a 1 ms ramp (tt), run
       S2, 2026-12-25
   * - N3
     - With en high and no light, the stages after the loop's sense point
       drive their offsets and the input noise to a rail, and rxd chatters
     - major
     - a signal detector holds rxd low below about 0.2 uA peak, with
       hysteresis, without moving the decision threshold
     - rxd_dark row at every corner and rxd_dark_mismatch (30 samples at
       fast); sigdet_assert row
     - met: no rxd edge in 5 us of the dark at four corners and over 30
       samples at fast; detector asserts at 0.135 to 0.325 uA; run S,
       CI of 2026-12-24, commit 24ced5a
   * - N4
     - With en low the photocurrent would flow from vdd through R_D and R_F
     - major
     - PMOS header from vdd to the TIA pair's supply, open while en is low,
       under 10 mV at the pair's full current; a clamp holds pd at vss
       while en is low
     - idd_off rows, dark and at 100 uA, at tt and fast; core_headroom row
       with the header in place
     - met: at most 0.028 uA at tt and 5.83 uA at fast with en low, dark
       and at 100 uA, en falling and en low from power-up (run E2,
       2026-12-25); core headroom 107 mV with the header (run S, CI of
       2026-12-24, commit 24ced5a)
   * - N5
     - The 0.5 uA sensitivity is overspent at fast: a +-5 mV residual offset
       is 0.19 uA, and a wide injector in weak inversion adds 4.7 nA
     - major
     - residual offset +-2 mV; the fine injector and the pedestal in strong
       inversion; the coarse injector off in the dark
     - residual_offset, chain_noise, sensitivity and sensitivity_mismatch
       rows; noise row
     - met: residual offset -1.57 to +1.51 mV (tt, 30 samples), chain
       noise 29.1 nA (fast), sensitivity 0.408 uA (0.460 uA at most over
       30 samples at fast), run E, CI of 2026-12-24, commit 24ced5a
   * - N6
     - en low from power-up drew 112 uA (tt): the error inverter drove err
       from an undriven errb
     - major
     - inverter turned round
     - idd_off_powerup rows; startup_ambient row
     - met: 0.026 uA (tt), 5.80 uA (fast); 26.6 to 63.8 us under 100 uA
       (run E2, S2)
   * - P1
     - Acquisition settles at the acquire transconductor's own null, and
       every frame is received in that state (1 uA frame after the dark,
       fast, mismatch: a 1 to 5 % imbalance of a degenerated acquire pair
       puts its null 0.1 to 0.8 V off at s1)
     - major
     - acquisition through the track transconductor's own pair and
       mirrors, the tail raised from 1 to ~10 uA; a slew path that
       conducts only outside about +-0.3 V at s1; the signal path without a
       turn-round (C_int floating between vc and vr, the sinks carrying only
       the common mode)
     - acquire_offset row (30 samples at fast); residual_offset row;
       frame_start rows; startup row
     - met: offset held in acquisition -1.72 to +1.59 mV (30 samples at
       fast, run E2); residual offset -1.57 to +1.51 mV (tt), run E, CI of
       2026-12-24, commit 24ced5a; frame start 1.44 to 2.86 us at 1 and
       10 uA after the dark and 10 uA after 100 uA of idle, every corner,
       run E2, 2026-12-25. Start-up at slow stays open
       (N1)
   * - P2
     - A frame that ends inside its acquisition holds det high while the
       loop pulls s1 back through balance, so rxd passes noise after the
       last bit (300-bit frame at 1 uA into the dark; det releases near
       s1 ~2 mV, where stage 1's noise and stage 2's offset toggle the
       decision)
     - major
     - once the decision has stayed low for about 0.4 us, the signal
       detector's integrator is held low until the decision rises, so rxd
       is low through det; low, not unchanged, so that a frame whose zeros
       read as ones at its start after idle still raises det
     - frame_end bench (late rxd edges, 1 uA frame from the dark into the
       dark, with input noise); la_reset record (reset time, four corners
       and 10 samples at slow and fast)
     - met: no late rxd edge at any corner in 8.1 us of the dark after the
       frame, run E, CI of 2026-12-24, commit 24ced5a, once the reset was held ~1.5 us past the
       acquisition's end (36 late edges at slow_hot before,
       doc/failures.md); reset 0.38 to 0.44 us (la_reset record, run la)
   * - P3
     - One near-linear output device cannot meet 3 nA in the dark, and a
       larger standing current breaks the TIA's headroom; the injectors'
       g_m, and with it the loop gain, spans ~130x from the dark to 100 uA
     - major
     - one resistor-set control current (18.6 kohm, N = 10) feeding a fine
       and a coarse output by overflow at equal ratios; the standing current
       stays at the 2 uA pedestal; a two-pole low-pass from each control
       diode to its output gate, fast in acquisition
     - dcloop_pm row at 0, 5, 30 and 100 uA; acquire_ratio record; noise,
       chain_noise and core headroom rows; benches/injector.sp (make
       injector)
     - met: least phase margin 50.6 (tt), 52.5 (slow), 57.0 (slow_hot) and
       54.2 deg (fast) over track and acquire at the four levels; acquire
       crossing at 100 uA over the dark's 0.89 to 1.01; noise 17.9 nA rms
       and chain noise 29.1 nA at fast; run E, CI of 2026-12-24, commit 24ced5a
   * - P4
     - Supply and bias ripple no longer cancels between pd and in_d (a V-to-I
       referred to vdd or vss turns vc's ripple into 1 to 4 uA at pd)
     - major
     - the V-to-I reads the voltage across C_int (vc against vr); the
       pedestal is a twin of the fine output with its gate through a twin
       of the low-pass
     - psrr records (supply rejection at 1 and 10 MHz); frame_ripple
       record (1 uA frames under 50 mV of ripple, make records-frames)
     - met as records: supply rejection 40.8 dB at 1 MHz and 20.9 dB at
       10 MHz (worst corners, run E, CI of 2026-12-24, commit 24ced5a); 1 uA frames from the dark
       under 50 mV of vdd ripple at 1 and 10 MHz start in 1.68 to 2.86 us
       at every corner (make records-frames, 2026-12-24)
