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
offset row at those two corners, with its default of 30 samples. `--schematic`
changes nothing while no block is drawn; once the TIA pair is drawn it keeps
the pair on its schematic, where the specification sets this row. The seeds
are fixed, and the 300 samples begin with CI's 30 (samples 1 to 30 give the
same offsets in both runs).

These are schematic transistors with the kit's mismatch models, every block
included. signoff reports the offset row as mean - 3 sigma and mean + 3
sigma, and the mean and sigma are taken from those two bounds.

| corner | samples | mean, mV | sigma, mV | \|mean\| + 3 sigma, mV |
|---|---|---|---|---|
| fast | 30 | -0.45 | 2.35 | 7.50 |
| fast | 300 | -0.01 | 2.37 | 7.13 |
| slow | 30 | -0.22 | 2.37 | 7.34 |
| slow | 300 | 0.04 | 2.62 | 7.90 |

Both corners stay within the 10 mV design target, about half the
specification's limit. The mean is zero within its uncertainty (sigma over the
square root of the sample count), since the two TIAs are identical at DC. The
30-sample sigma is about 10 % low at slow and within 1 % at fast. A 30-sample
estimate of sigma has a spread of about 13 % (one sigma), so the difference is
expected. The worst single samples of the 300 are -6.70 and 7.08 mV at slow,
and -6.83 and 5.66 mV at fast (signoff's printed ranges of vos_mv).
