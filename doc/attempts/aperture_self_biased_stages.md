# Attempt: self-biased gain stages that hold first off the rails

Rows: aperture_rms, sndr_transistor. Full account: comparator dynamics note, Techniques simulated.

Change: the three gain stages get transmission-gate feedback, so that net first stays near its trip point and swings less (dV in the delay's square-root law).

Runs: comparators 01, 08 and 15 alone on an ideal 1.40 V rail at tt, vin from 50 ohm ramping at 40 mV/ns through each static trip point; exploration runs on schematics, no wire loads.

Result: with weak feedback the delays fell from 1.62 to 2.48 ns to 1.15 to 1.99 ns, and first still swung 0.04 to 1.34 V. With four times stronger stages the delays reached 0.83 to 1.44 ns, but the bank took over 1 mA, over the power row, and two falling edges never settled. At a third of the current (L 5 / 3.2 um) it was slower than the plain chain (1.88 to 3.29 ns). The feedback also refers the gain stages' mismatch to vin through a stage gain of 2 to 5.

Verdict: not built; no variant is faster than the plain chain within the power row.
