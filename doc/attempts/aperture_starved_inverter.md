# Attempt: first inverters starved by bias-driven current sources

Rows: aperture_rms, sndr_transistor. Full account: comparator dynamics note, Techniques simulated.

Change: a current source from the bias in series with each first inverter, with the feedback clamp, so that every comparator draws a fixed current.

Runs: as for the self-biased gain stages (comparators 01, 08 and 15, ideal 1.40 V rail, tt, 40 mV/ns ramp), with a 0.55 V bias.

Result: 18 uA a comparator, flat over vin, and delays of 0.49 to 4.49 ns, rising and falling apart by up to 1.5 ns. The sources take the trip points into 0.515 to 0.588 V, since the ratio of the two devices no longer sets them.

Verdict: not built; the trip points collapse.
