# Review findings and their state

Each finding of the design review (doc/design_review.rst) with the test or
run that covers it and where it stands. Figures are from `signoff run
signoff/regainlift.toml` on 2026-12-23, schematic transistors, unless the
row says otherwise.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | model bandwidth high with an ideal core | model_bw row, model/bench.py | open: model not built (pending: model) |
| R2 | planted model fault catches nothing | fault_postamp_swap with model_eye | open: comes with the model |
| R3 | schematic rows judged only extracted once drawn | second models run, core on its schematic | open: waits for the layout (pending: schematic_core_run) |
| R4 | worst bandwidth at ss, 1.62 V, 85 C, res high | corner slow_hot in every row | met: bw 88.0 MHz there |
| R5 | crossings ran only the shortest bench | crossings/regainlift.toml, benches ac, loop, headroom, prbs | partly: ff 1.62 V 85 C res high run; the rest pending (crossings) |
| R6 | negative supply current | supply bench prints -mean(I(VDD)) | met: idd 2.10 mA at tt |
| R7 | start-up row passes a stuck circuit | startup bench against .op, four orders; tests/test_settle.py | met: 5.4 us worst; a stuck output reports a time past the run (test) |
| R8 | post-amplifier saturation unmeasured | headroom bench, dark and 10 uA | met: 166 mV at slow; core_headroom at least 50 mV at every corner |
| R9 | A0 limited by r_o | char/nfet_sweep.sp, cascode; openloop and openloop_noib | met: a0 17.0 at slow; 13.8 with I_b off |
| R10 | pfet_01v8 off at ss, -40 C | char/pfet_vth.sp; lvt devices; headroom rows | met: \|V_th\| 1.12 V (pfet_01v8), 0.67 V (lvt); every margin positive |
| R11 | C_T without M1's capacitance | bw row at every corner | met on the schematic: 88.0 MHz worst; extracted run pending |
| R12 | M1 flicker noise unknown | char/tia_noise.sp | run: 4.4 to 4.6 nA rms of about 10 nA per TIA; noise row 17.6 nA worst |
| S1 | cascode in triode at ff, 1.62 V, 85 C, res high | crossing run of headroom, ac, loop, openloop, prbs | does not hold for this sizing: M1 103 mV and cascode 124 mV above saturation, 68 MHz, A0 11.7 |
