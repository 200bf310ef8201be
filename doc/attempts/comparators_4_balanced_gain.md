# Attempt 4: gain stages balanced toward the slow direction

Rows: sndr_transistor, comparators_toggle. Full account: comparator dynamics note, Attempt 4.

Change: a gain cell with its trip point moved toward the end comparator's slow direction (stronger PMOS for comparator 15, stronger NMOS for comparator 01), three alike in one comparator, among twelve candidate cells.

Runs: comparators alone on an ideal rail and the schematic bank on the regulator at ss_cold and sf_hot, driven by a sine at 51/256 of 250 MS/s whose crest or trough passes the trip point by a set overdrive (runs b4_deck_ideal, b4_deck_regulated and b4_deck_referred, commit db3e657).

Result: comparator 15's two delays came within 0.04 ns of each other at ss_cold, but its slow delay fell by 0.02 ns and its smallest overdrive stayed at 0.70 LSB alone; comparator 01 needed 1.05 LSB or more with every cell, and 1.10 to 1.20 LSB on the regulated bank, against the 1 LSB that a full-scale sine gives.

Verdict: not built; neither end comparator reaches 1 LSB at ss_cold.
