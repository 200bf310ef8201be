# Attempt 5: every trip point moving with the endpoint line over temperature

Rows: sndr_transistor, comparators_toggle, aperture_rms. Full account: comparator dynamics note, Attempt 5; design failures, Tracking costs the end comparators and the rail.

Change: every comparator's stronger device at the length at which its trip point moves with temperature and process as the line through comparators 01 and 15 does, those two at 1.4 um (NMOS) and 0.9 um (PMOS), chosen over the five corners on the comparators alone (tools/size_comparators.py --aim 0.9 --ends 1.4,0.9; commit 5f8548a).

Runs: 18 candidates judged on the comparators alone, five of them built and run on the model, transfer, power and sine benches; the CI run of commit a0ce1b3 for the one built.

Result: the static rows are met at every corner (inl 0.303 LSB and dnl 0.305 LSB at worst, nominal INL 0.064 to 0.123 LSB), within the power row (1.558 mW at tt). The bank draws 706 uA against 474 uA, comparators 01 and 15 stay silent at ss_cold on crests of 1.34 and 1.40 LSB, and the transistor sine gives 16.92 dB at ss_cold and 19.20 dB at tt. Tracking at the earlier end lengths needs 831 to 1122 uA, over the power row, and the earlier end comparators beside the new interior still miss (model 16.50 dB at ss_cold).

Verdict: built; it wins the static rows and costs the sine at every corner.
