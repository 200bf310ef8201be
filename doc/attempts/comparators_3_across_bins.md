# Attempt 3: the weaker device at one length a type, the stronger shortened across bins

Rows: sndr_transistor, aperture_rms. Full account: comparator dynamics note, Tracking over the corners.

Change: NMOS lengths 1.415 to 2.5 um and PMOS lengths 0.735 to 1.6 um, the weaker device of every pair at one length a type (commit cc84d32).

Runs: transfer, sine and power benches on the extracted bank (runs a3_transfer_*, a3_sine_ss_cold, a3_power_tt).

Result: nominal INL 0.215 to 0.252 LSB over ss_cold, ff_hot and sf_hot; the sine at ss_cold 20.95 dB with two comparators silent; the bank 562 uA at tt.

Verdict: not kept; it loses the tracking and does not give the sine back.
