# Attempt: three sizings of comparators 01 and 15

Rows: comparators_toggle, sndr_transistor. Full account: design failures, End comparators at ss_cold.

Change: comparators 01 and 15 at the bank's nominal lengths; both at twice the current; comparator 01 at 0.8 um (NMOS) and 1.0 um (PMOS) with comparator 15 at three times the current.

Runs: the sine bench on the extracted bank with the first LDO, at ss_cold and tt.

Result: at the nominal lengths 01 and 15 never tripped at ss_cold (23.6 dB) and 15 never at tt; at twice the current 01 and 02 never tripped and 15 tripped 28 times in 51 periods (23.2 dB), with comparator 01's trip point 4 mV high at ss_cold; with the short comparator 01 and comparator 15 at three times, 15 followed and 01 and 02 never tripped (21.5 dB), with a systematic DNL of 0.33 LSB at ss_cold and 0.31 LSB at ff_hot.

Verdict: comparator 15 kept at twice the current and comparator 01 at the nominal lengths; no sizing made both follow at ss_cold within the DNL budget.
