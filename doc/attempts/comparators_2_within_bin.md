# Attempt 2: the stronger device shortened within its length bin

Rows: sndr_transistor, aperture_rms. Full account: comparator dynamics note, Tracking over the corners.

Change: NMOS lengths 2.05 to 2.5 um and PMOS lengths 1.02 to 1.45 um, each stronger device shortened only within the kit's length bin (commit c7313d4).

Runs: transfer and sine benches on the extracted bank (runs a2_transfer_*, a2_sine_ss_cold).

Result: nominal INL 0.129 to 0.164 LSB over ss_cold, ff_hot and sf_hot; the sine at ss_cold 20.57 dB with two comparators silent.

Verdict: not kept; it gives back part of the sine and loses part of the tracking.
