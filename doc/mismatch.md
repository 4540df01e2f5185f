# Long mismatch run

The TIA output offset, main minus dummy, is untrimmed, so it comes from the
mismatch of the M1, I_b, R_F and R_D pairs alone. The specification holds its
magnitude of the mean plus three sigma to 15 mV at every corner, on schematic
transistors with mismatch. CI draws 30 samples a corner. This run draws 300 at
slow and at fast, to show how far the 30-sample figure can be trusted.

`make mismatch` made the figures on 2026-12-23. It runs

    signoff sim signoff/regainlift.toml offset --corner slow,fast --samples 30 -j 3 --schematic --out build/mismatch/30
    signoff sim signoff/regainlift.toml offset --corner slow,fast --samples 300 -j 3 --schematic --out build/mismatch/300

and then `python3 -m meas.mismatch build/mismatch/30 build/mismatch/300`
(meas/mismatch.py), which generated the table below. The first run is CI's
offset row at those two corners, with its default of 30 samples.
`--schematic` keeps the drawn TIA pair on its schematic, where the
specification sets this row. The seeds
are fixed, and the 300 samples begin with CI's 30 (samples 1 to 30 give the
same offsets in both runs).

These are schematic transistors with the kit's mismatch models, every block
included. signoff reports the offset row as mean - 3 sigma and mean + 3
sigma, and the mean and sigma are taken from those two bounds.

| corner | samples | mean, mV | sigma, mV | \|mean\| + 3 sigma, mV |
|---|---|---|---|---|
| fast | 30 | -0.57 | 2.66 | 8.56 |
| fast | 300 | -0.02 | 2.47 | 7.44 |
| slow | 30 | -0.63 | 2.88 | 9.28 |
| slow | 300 | -0.10 | 2.79 | 8.46 |

This is the second run of the target, on 2026-12-23, after the TIA pair was
drawn: its schematic now holds the layout's segments (R_D as two resistor
units and R_F as twelve, the I_b device as four fingers). Both corners stay
within the 10 mV design target, about two thirds of the specification's
limit. The mean is zero within its uncertainty (sigma over the square root
of the sample count), since the two TIAs are identical at DC. The 30-sample
sigma is 3 % high at slow and 8 % high at fast; a 30-sample estimate of
sigma has a spread of about 13 % (one sigma), so the difference is expected.
The worst single samples of the 300 are -8.57 and 6.90 mV at slow, and
-7.44 and 6.05 mV at fast (signoff's printed ranges of vos_mv).

The first run, the same day before the pair was drawn (R_D and R_F each one
resistor, the I_b device one finger), gave |mean| + 3 sigma of 7.90 mV at
slow and 7.13 mV at fast from 300 samples (sigma 2.62 and 2.37 mV). The
sigma rose by about 6 % at slow and 4 % at fast. A likely cause, not
separated by a run of its own: the resistor units are 1.41 x 3.3 um, so R_D's
two hold 9.3 um^2 of body where its one resistor held 11.3 um^2, and R_F's
twelve 55.8 um^2 where it held 73.3 um^2; the kit's resistor mismatch scales
as one over the square root of the body area.
