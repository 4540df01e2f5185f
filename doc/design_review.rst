Design review
=============

The plan was reviewed against the specification before any design work, by
working concrete cases through it. The table keeps each finding, its
severity, the fix taken into the design and the test or run that covers it.
Where each stands is in docs/review.md. Findings S1
onward come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R1
     - An ideal -A0/(1+s/w_A) core in the model ignores R_D in the loop,
       Miller C_gd and the buffer pole, so the model's bandwidth sits about
       11 % high at tt, 2 pF
     - major
     - model core as g_m into R_out, C_out; C_F across R_F; buffer pole;
       parameters from two-port block runs
     - model_bw row
   * - R2
     - A post-amplifier load at half length moves the model eye only from
       285 to 215 mV, so the planted fault fails nothing
     - major
     - planted fault swaps the post-amplifier outputs inside its cell, which
       the model carries into a negative eye
     - faults check with the model_eye row
   * - R3
     - Once tia_pair is drawn, offset, a0 and idd, set on schematic
       transistors, would only be judged extracted
     - major
     - a second models run with the core on its schematic
     - the schematic-core run in CI
   * - R4
     - The worst bandwidth is at ss, 1.62 V, 85 C, resistors high, which no
       corner ran
     - major
     - corner slow_hot
     - every row at slow_hot
   * - R5
     - The crossings ran only the shortest bench, whose row is at slow only;
       ff, 85 C, res high puts out_m near 0.22 V
     - major
     - crossings run ac, loop, headroom and prbs; vcn tracks V_GS1
     - crossing runs of crossings/regainlift.toml, outside CI
   * - R6
     - The supply bench printed a negative current
     - minor
     - print -mean(I(VDD))
     - idd row
   * - R7
     - The start-up row passed a circuit stuck at a rail: settling measured
       against the run's own end, and an ideal reference sink pulls iref
       below ground
     - major
     - final values from .op; ramps of 1 and 100 us; reference with the
       supply and 5 us late; reference through an nfet mirror
     - startup row; tests/test_settle.py
   * - R8
     - Post-amplifier pair and tail saturation at slow was claimed but
       measured by nothing
     - major
     - headroom bench, dark and at 10 uA
     - headroom row; core_headroom project row
   * - R9
     - A0 is r_o-limited in this kit: a plain stage gives about 6 to 10 at
       slow
     - major
     - nfet_01v8 cascode on M1, after a sweep
     - char/nfet_sweep.sp; a0 and a0_without_ib rows
   * - R10
     - pfet_01v8 has \|V_th\| about 1.16 V at ss, -40 C, so a pfet_01v8
       pair, follower or cascode cannot run at 1.62 V there
     - critical
     - pfet_01v8_lvt for the pair, the followers and the I_b stack
     - char/pfet_vth.sp; headroom rows
   * - R11
     - C_T left out M1's capacitance, and R_D adds to R_F in the input pole
     - major
     - the cascode keeps L short and removes most of the Miller term
     - bw row at every corner, extracted
   * - R12
     - M1's flicker noise through C_T does not die out by 35 MHz; its share
       was unknown
     - minor
     - .noise of one TIA alone before the sizing froze
     - char/tia_noise.sp; noise row
   * - S1
     - At ff, 85 C, 1.62 V with resistors high, out_m was estimated at
       0.20 V; a vcn replica fed from I_ref would miss the fall in I_D1 and
       put the cascode in triode, with A0 near 5 and 25 MHz
     - major
     - the vcn replica is fed through six R_D units, so it follows I_D1;
       the crossing is in crossings/regainlift.toml
     - headroom, ac, loop, openloop and prbs at that crossing. On the
       schematic out_m sits at 0.41 V, M1 103 mV and its cascode 124 mV
       above saturation, A0 11.7, 68 MHz, 74 deg, eye 354 mV. The case does
       not hold for this sizing, because V_GS1 sits near 0.70 V, not 0.48 V
