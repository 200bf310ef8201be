# Attempt 1: one length a type

Rows: sndr_transistor, aperture_rms. Full account: comparator dynamics note, Tracking over the corners.

Change: every first inverter at 2.5 um (NMOS) and 1.35 um (PMOS), with the stronger device reaching its strength by width (commit 60f63bf).

Runs: transfer, sine and power benches on the extracted bank (runs a1_transfer_*, a1_sine_ss_cold, a1_power_tt).

Result: nominal INL 0.087 LSB at worst over ss_cold, ff_hot and sf_hot, so the trip points tracked. The sine at ss_cold gave 19.73 dB against 23.31 dB with four comparators silent, the bank drew 637 uA against 474 uA at tt, and its width doubled to 603 um, so the input capacitance about doubled. The model bench at ss_cold gave 15.26 and 15.39 dB on its first two samples.

Verdict: not kept; it tracks and loses the sine.
