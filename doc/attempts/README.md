# Attempt records

One file per recorded attempt at a row that stays unmet, written from the note that holds the attempt's full account. The out_of_reach lists in signoff/clotiq.toml name these files, as signoff reads each entry as the path of an attempt's record.

| File | Attempt | Full account |
|---|---|---|
| aperture_self_biased_stages.md | gain stages with feedback that hold first off the rails | comparator dynamics note, Techniques simulated |
| aperture_starved_inverter.md | first inverters starved by bias-driven current sources | comparator dynamics note, Techniques simulated |
| comparators_1_one_length.md | one length a type | comparator dynamics note, Tracking over the corners |
| comparators_2_within_bin.md | the stronger device shortened within its length bin | comparator dynamics note, Tracking over the corners |
| comparators_3_across_bins.md | the weaker device at one length a type, the stronger shortened across bins | comparator dynamics note, Tracking over the corners |
| comparators_4_balanced_gain.md | gain stages balanced toward the slow direction | comparator dynamics note, Attempt 4 |
| comparators_5_tracking.md | every trip point moving with the endpoint line over temperature | comparator dynamics note, Attempt 5 |
| end_comparators_three_sizings.md | three sizings of comparators 01 and 15 | design failures, End comparators at ss_cold |
