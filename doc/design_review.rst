Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner, then from the plan and the specification
alone, and once more against the first cut's own runs. Each finding below is
a failing case that held for the plan. The table gives its severity, what
the design does about it and the run that shows the result. The figures come
from the drawn bank, extracted with capacitance only, together with the
schematics of the bias, LDO and level shifters.

The simulations take device mismatch from the kit's combined models, which
give pfet_01v8_lvt a threshold slope of 10.89 mV um. The kit's binned ngspice
library gives 13.89 mV um for wide devices, and the comparators are sized by
hand with that larger figure, so the simulated sigmas sit below the hand
figures in the schematics.

Unless a row says otherwise, a figure comes from the CI run,
``signoff run signoff/clotiq.toml``, at the five corners tt, ss_cold, ff_hot,
sf_hot and fs_cold. The recorded runs outside CI are make
targets, named in the table with their result.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - One 8 um2 floor for both first-inverter devices gives 2.6 to 2.8 mV of
       threshold sigma, so 8 mismatch samples fail the DNL row about 97% of
       the time.
     - serious
     - Gate areas from the kit's Pelgrom slopes, with the arithmetic beside
       the devices in each xschem cell. The floors were raised again for
       ss_cold's LSB (R8 below).
     - dnl and inl rows with 8 samples at every corner in CI; ``make sigma``
       (100 samples, each threshold's sigma).
     - Met. Worst DNL 0.418 LSB (ss_cold sample 8), worst INL 0.456 LSB
       (ff_hot sample 4), over 40 samples on the extracted bank. The hand
       figure in the schematics, with 13.89 mV um, is at most 1.07 mV.
   * - R2
     - At avdd = 1.69 V the LDO has no headroom for a 310 mV dropout, so the
       rail follows the supply tone.
     - serious
     - Pass device of 480 um at L = 1 um, sized for 200 mV dropout at
       1.69 V with 1.25 times the worst corner's peak bank current. Since
       the shunt was added, the pass device carries the bank's mean current
       plus the shunt's 200 uA.
     - ``make dropout`` (rail against avdd, 1.40 to 1.90 V, five corners);
       supply and psrr rows at sf_hot and ff_hot in CI.
     - Met. With 1.25 times each corner's peak bank current (up to 900 uA
       at ff_hot) the knee lies at or below avdd = 1.434 V (ff_hot), and at
       1.69 V the rail is 1.4007 to 1.4011 V (``make dropout``, five
       corners). The supply shift is at most 0.009 LSB
       (ss_cold), and the worst rejection is 45.3 dB at 100 kHz (ss_cold),
       36.4 dB at 1 MHz (sf_hot) and 78.1 dB at 250 MHz (fs_cold).
   * - R3
     - With vin outside the window the bank draws only leakage and the
       light-load loop has about 3 degrees of phase margin.
     - serious
     - The shunt now carries the light load (the divider draws 20 uA).
       The margins are taken at vin = 0, the lowest threshold, mid-scale
       and vrail by Tian's double injection at the rail, between what
       drives it and what senses it, and the bench prints the worst.
     - ldo_loop row at every corner in CI; ``make ldo_step`` at
       ss_cold (vin from 0 V to mid-scale).
     - Met. Phase margin 49.0 to 53.8 degrees (49.0 at fs_cold), gain
       margin 20.2 to 28.2 dB. ``make ldo_step`` at ss_cold undershoots
       5.0 mV on a 262 uA step, overshoots 0.8 mV and settles to 1 mV in
       0.11 us.
   * - R4
     - At 85 C the thresholds span about 0.58 to 0.88 V, beyond a fixed
       window, so three codes go missing at the hot corners.
     - serious
     - Ramp and transfer sweep 0.50 to 0.98 V, which covers every corner's
       thresholds with 2 LSB to spare. At 1.9 mV a ramp sample, a code of
       the smallest LSB (11.6 mV at ss_cold) spans about 6 samples. The psrr, rail_impedance and ldo_loop benches
       find their bias point at their own corner.
     - codes_present and function rows at every corner in CI;
       ``make bank_dc``, whose last run is at tt
       at 0, 27 and 85 C.
     - Met. 16 codes and no code error at all five corners. ``make bank_dc``
       at tt puts the transitions at 0.586 to 0.782 V (0 C), 0.588 to
       0.813 V (27 C) and 0.595 to 0.879 V (85 C), all inside the span.
   * - R5
     - Fifteen first inverters at L = 1 um pass about 0.9 mA of crowbar
       current against 555 uA for the bank.
     - serious
     - The weaker first-inverter device at 2.5 um (NMOS) or 1.6 um (PMOS),
       the stronger one shortened at its floor area, and a small gain
       cell.
     - power row at tt in CI; ``make bank_dc`` prints the bank's peak
       current.
     - Met. 1.518 mW from avdd at tt with the shunt's 200 uA included.
       The bank's DC current peaks at 525 uA at tt and 932 uA at ff_hot
       (``make bank_dc``); the bank is over its 555 uA line of the plan's
       power table, and the shunt takes the margin line.
   * - m1
     - Two registers give one clock of latency, not two.
     - minor
     - Stated as one clock in the ports table.
     - encoder bench, which also checks a latency of one clock.
     - Met, 0 errors in 212 cases and no latency error.
   * - m2
     - The top transition moves 0.58 of its rail, so the rail may move
       6 mV over the supply range, not 8 mV.
     - minor
     - The supply bench reports every transition and the worst.
     - supply_shift row at every corner in CI.
     - Met, 0.010 LSB at worst (ss_cold).
   * - m3
     - At the cap-low corner the MIM gives 89 pF, not 100 pF.
     - minor
     - Carried in the ripple budget. The decap is now 100 cells of stacked
       MIM over MOS capacitance, about 1 nF.
     - rail_impedance row (project's own) at ff_hot, which is cap-low.
     - Met, 2.3 to 14.3 ohm (2.3 at ff_hot, the cap-low corner).
   * - m4
     - The stretch SNDR of 24.5 dB leaves 0.17 LSB rms, which the error
       split does not reach.
     - minor
     - None. Stated as not reached.
     - sndr_stretch row (model) at every corner in CI.
     - Not reached. The model gives 24.06 to 24.38 dB at tt and less
       elsewhere over its 4 mismatch samples; listed in signoff/pending.
   * - m5
     - A metastable thermometer flop read differently by two majority gates
       gives a sparkle.
     - minor
     - None in the logic. The register has more than 2 ns to resolve.
     - ramp bench counts a sparkle as a code error.
     - No code error in the ramp at any corner.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - A full-scale sine at 50 MHz leaves the end comparators about 16 mV
       of overdrive for about 3 ns, which slow first inverters cannot
       resolve, and no row reads it.
     - serious
     - Floor-area sizing with the stronger device shortened, comparator 15
       at twice the current, and the rail held by a shunt (R6, R7). The sine
       bench counts the comparators that fail to follow each corner's
       full-scale sine, and the project's row comparators_toggle holds
       that count at 0 at every corner.
     - comparators_toggle row (sine bench, every corner) in CI.
     - Unmet at ss_cold only, where comparators 01 and 15 never trip on
       about 11 mV of overdrive. Every comparator follows at the other
       four corners. The three sizings tried for the end comparators are
       in the design failures note. Listed in signoff/pending.
   * - 2
     - A full-scale sine at a few MHz draws the bank's current at a
       frequency where the decap alone is 159 ohm, so the rail and the
       thresholds move about 1 LSB.
     - serious
     - The project's row rail_impedance holds the rail impedance, with the
       bank at mid-scale, to 16 ohm from 1 kHz to 250 MHz. A shunt on the
       rail with a loop crossing at 10 to 21 MHz and about 1 nF of decap
       meets it (R7).
     - rail_impedance row at every corner in CI; vrail_pp and
       ramp_vrail_pp rows.
     - Met. Peak 2.3 to 14.3 ohm (14.3 at sf_hot). The rail moves at most
       4.1 mV on the sines and 1.9 mV on the ramp.
   * - 3
     - The mismatch budget assumes a 16 mV LSB, but the LSB shrinks at the
       cold corners, so the threshold sigma must be smaller there.
     - serious
     - The threshold sigma limit is taken from the smallest LSB of any
       corner, 11.6 mV at ss_cold (mean transitions of
       ``make sigma CORNER=ss_cold``), giving 1.5 mV x 11.6 / 16 = 1.09 mV.
     - ``make sigma CORNER=ss_cold`` (100 samples).
     - Met. Each comparator is sized by hand with the binned library's
       13.89 mV um to at most 1.07 mV (R8), and ``make sigma
       CORNER=ss_cold`` gives 0.74 to 0.93 mV (worst at comparator 02) on the extracted bank with the combined models that
       signoff simulates.

Findings of the review of the first cut
---------------------------------------

The first cut was run on a clean clone (whole-converter sines on transistors
at every corner, a slow sine at tt and the ramp with its rail saved), and the
revised plan was read against it. The results below are from the CI run on
the drawn bank: every whole-converter bench simulates the bank extracted from
its layout (capacitance only), and the bias, LDO and level shifters from
their schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R6
     - The comparators are too slow for a full-scale sine near fs/5: SNDR
       20.1 to 22.3 dB over the corners, and codes 0 and 15 never appear
       at tt.
     - serious
     - No technique that keeps the first inverter off the rails fits the
       power row (comparator dynamics note, with the runs). The first
       inverters are resized so that the stronger device of each pair sits
       at its floor area with a shorter length, which cuts the drain
       capacitance on the first stage's output at the same current, and
       comparator 15 runs at twice the current. The shunt-held rail (R7)
       removes the rail's share.
     - sndr_transistor and comparators_toggle rows on the sine bench at
       every corner in CI; ``make sine_slow`` at tt.
     - Partly met. SNDR 24.23 dB at tt, 23.31 at ss_cold, 23.81 at ff_hot,
       22.77 at sf_hot and 24.35 at fs_cold (ideal 25.6 dB). Every
       comparator follows the sine at four corners; at ss_cold comparators
       01 and 15 never trip. ``make sine_slow`` (5/256 of fs, tt) gives
       25.52 dB with 16 codes, every comparator following and the rail within 4.24 mV peak to peak. sf_hot and ss_cold stay in signoff/pending.
   * - R7
     - The rail follows the bank's current: 53 mV peak to peak on a
       full-scale sine at 5/256 of fs, and a 96 mV sag on the ramp.
     - serious
     - A shunt on the rail (common-gate sense device, follower and a wide
       NMOS) takes the bank's changes, and a slow servo holds the pass
       device's current at the bank's mean plus 200 uA, so the pass device
       sees a constant load. The decap is about 1 nF of stacked MIM over MOS
       capacitance.
     - vrail_pp on the sine bench and ramp_vrail_pp on the ramp, every
       corner, in CI; ``make rail_ripple``.
     - Met in every whole-converter run. vrail 2.1 to 4.1 mV peak to peak over
       the sine records (4.1 at ff_hot) and 1.1 to 1.9 mV on the ramp between
       its first and last transitions. ``make rail_ripple`` (bias, LDO and
       bank, no supply tone) gives 0.98 to 3.34 mV on a 49.8 MHz sine and 1.2
       to 2.0 mV on a 1 us ramp at every corner, and 1.7 to 4.6 mV on a 4.88
       MHz sine except at ff_hot, where it gives 5.95 mV (listed in
       signoff/pending). The rail is back inside a 5 mV band 58 to 340 ns after
       vin returns from beyond the full scale (170 and 147 ns at tt). The
       rail_impedance row is met too, 2.3 to 14.3 ohm.
   * - R8
     - Floors of 16 and 40 um2 give 1.33 mV at mid-scale weights, over the
       1.09 mV budget of ss_cold's LSB.
     - serious
     - Floors of 24 um2 (NMOS), 60 um2 (PMOS) and 37 um2 (PMOS of
       comparators 01 to 04), grown where the hand figure with 13.89 mV um
       exceeds 1.07 mV. Weights are measured per comparator by
       tools/size_comparators.py and written beside the devices.
     - Hand figure in every schematic; ``make sigma CORNER=ss_cold``
       (100 samples); dnl and inl rows with 8 samples at every corner.
     - Met. Hand figures 0.99 to 1.07 mV. ``make sigma CORNER=ss_cold``
       gives 0.74 to 0.93 mV (worst at comparator 02) on the extracted bank with the combined models. Worst DNL 0.418 LSB
       (ss_cold sample 8) and INL 0.456 LSB (ff_hot sample 4) over 40
       samples.
   * - R9
     - A reset that swings the first inverter's output would kick vin by
       tens of mV.
     - serious
     - No stage is clocked and nothing is reset.
     - The aperture bench prints the kick on vin through 50 ohm after its
       fast ramp.
     - No reset. The kick while the bank settles after a 2.5 LSB/ns ramp is
       0.97 to 1.80 mV (sf_hot).
   * - R10
     - A fixed-threshold delay spreads by 0.75 ns with overdrive, which the
       model would take as 1.9 LSB of skew.
     - serious
     - Each code's aperture offset is measured on a 2.5 LSB/ns ramp,
       rising and falling, against its static transition, and printed per
       code. The mean offset is the sampling instant; the row holds the
       spread about it. The model takes the offsets at 2.5 and 0.25 LSB/ns
       and uses, for each comparator, the offset at the slope with which a
       sine crosses its transition.
     - aperture_rms row at every corner in CI; sndr row (model).
     - Unmet. 154 to 313 ps rms (313 at ss_cold, 190 at tt), 601 to
       1664 ps peak to peak, mean offsets 1.57 to 3.00 ns. With an ideal
       rail the bench gives 164 ps rms at tt. The offsets grow about as
       slope^-0.3 below 2.5 LSB/ns, and in the model that growth costs as
       much SNDR at ss_cold as the spread does (design failures note, Model
       SNDR at ss_cold and sf_hot). Listed in signoff/pending.
   * - R11
     - The ripple limit and the SNDR split were worked in typical LSBs.
     - serious
     - The rail is held to 5 mV peak to peak at every corner.
     - As R7.
     - Met, as R7.
   * - m6
     - The three gain inverters were tapered, not identical.
     - minor
     - One cell, tiq_gain, used three times (0.84 um at 0.35 um).
     - LVS of the drawn bank against its netlist.
     - Done; the bank's configuration of kind analog passes DRC and LVS.
   * - m7
     - Sine CPU time was costed from the power bench's idle copy.
     - minor
     - The power bench sheds its idle copy.
     - Run times below.
     - CPU time of one run at ss_cold, measured alone: sine 5.9 min
       (budget 6), power 3.9 min (4), aperture 2.1 min, ramp 1.9 min (4),
       transfer 24 s a sample (40), supply 48 s (80), ldo_loop 23 s (30),
       rail_impedance 18 s, startup 14 s (90) and psrr 18 s (20). The
       error model's benches, measured alone: model 1.8 min a sample at
       ss_cold (2), agreement 2.8 min at ss_cold (6) and sine_agreement
       5.9 min at tt.
   * - m8
     - vin loads about 12 pF, and more with larger areas.
     - minor
     - The shortened strong devices need less gate area than one length a
       type would.
     - ``make bank_dc`` prints the input capacitance.
     - 9.5 pF at tt, 7.9 pF at ss_cold, 11.0 pF at ff_hot (extracted bank).
   * - m9
     - rail_impedance needs unity gain times decap at 97.5 MHz.
     - minor
     - The shunt loop crosses at 10 to 21 MHz on about 1 nF.
     - rail_impedance row at every corner in CI.
     - Met, 2.3 to 14.3 ohm (14.3 at sf_hot).
   * - m10
     - The 256-clock ramp steps 0.16 LSB at ss_cold, half the agreement
       limit.
     - minor
     - The agreement bench ramps at 0.025 LSB a clock in a window of
       0.25 LSB either side of each predicted transition, and fast between
       windows, about 360 clocks through the whole converter.
     - model_agreement row at every corner in CI.
     - Met, 0.025 to 0.037 LSB (ss_cold). At that slope the transitions sit
       0.03 to 0.10 LSB above the static ones, which the model places
       through the growth of each aperture offset at lower slopes.
   * - m11
     - With a decision edge the latency counts from that edge.
     - minor
     - No decision edge; the encoder's register samples the comparators.
     - encoder bench.
     - Latency stays one clock; 0 errors in 212 cases.
   * - m12
     - The full scale moves with the corner.
     - minor
     - The sine, aperture and rail_ripple benches find their own corner's
       transitions in the deck.
     - sine bench prints its LSB and vin range.
     - LSB 11.28 mV (ss_cold) to 23.56 mV (ff_hot). vin spans 0.566 to
       0.745 V at ss_cold and 0.578 to 0.954 V at ff_hot, which falls short
       of each corner's full scale by up to 1.45 mV (0.06 LSB, ff_hot);
       listed in signoff/pending.

Findings of the third round
---------------------------

The third round measured the second and third landings on a clean clone and
read the revised plan against them. Each row below gives its result from the
CI run of commit 551b1af (``signoff run signoff/clotiq.toml`` at the five
corners), with every whole-converter bench on the bank extracted from its
layout (capacitance only) and the bias, LDO and level shifters as
schematics, unless the row names another run. The figures of the first two
rounds above are from the CI run of commit 92bd7f6, before these changes;
R7's shunt, R6's SNDR, R8's linearity and m12's shortfall from full scale
are superseded by R13, R12, R14 and R16 below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R12
     - The model departs from the transistors where its row fails: on the
       same input the model gave 22.49 dB against 23.31 dB at ss_cold and
       23.29 dB against 22.77 dB at sf_hot.
     - serious
     - Each comparator and direction is a one-pole node clamped to the
       rails, relaxing toward a straight target through the first
       inverter's trip point, with a fixed delay, fitted to ramps at 2.5
       and 0.25 LSB/ns and to the agreement slope, and on crest pulses on
       comparators 01 to 03 and 13 to 15. The fit drives the model with
       each block run's own recorded rail, since the ramps sag it. The sine
       bench runs the transistors and the model's twin in one run at every
       corner (error model).
     - sndr_model_gap (1 dB at tt) and sndr_model_gap_corners (0.5 dB at
       every corner) on the sine bench; model_agreement; known-answer
       tests in tests/test_model.py and tests/test_fitting.py.
     - Met. The gap between the twin's SNDR and the transistors' is 0.12 dB
       at tt, 0.34 at ss_cold, 0.17 at ff_hot, 0.25 at sf_hot and 0.49 at
       fs_cold (error model, The twin against the transistors). At ss_cold
       both miss codes 0 and 15. model_agreement 0.034 to 0.082 LSB. Before
       the rail term was in the fit the gap at sf_hot was 0.574 dB
       (``signoff sim`` of the sine bench at commit 75c5153).
   * - R13
     - The regulator's standing current is 40% of the power row: avdd
       843 uA at tt, of which 340 uA is the LDO's own.
     - serious
     - A flipped-voltage-follower output stage replaces the shunt and its
       servo: the pass device follows the bank's current in a fast local
       loop through a common-gate sense device, and the error amplifier
       sets the rail's DC level (LDO note). The freed current was not
       spent on one length per type: that sizing lost 3.6 dB at ss_cold
       (R14).
     - power bench's block split at tt; rail_impedance, vrail_pp,
       ramp_vrail_pp, psrr, ldo_phase_margin, ldo_gain_margin and startup
       at every corner in CI; ``make dropout``, ``make rail_ripple``,
       ``make crossings``.
     - Met at the CI corners. The LDO's own current is 130.9 uA and avdd
       1.140 mW at tt (bank 473.8 uA, bias 28.9 uA). Every rail row is met
       at every CI corner:
       rail_impedance 9.6 to 14.5 ohm, vrail_pp 3.4 to 4.7 mV, ramp_vrail_pp
       2.5 to 4.7 mV, psrr at least 29.2 dB at 1 MHz, phase margin 48.6 deg
       and gain margin 20.6 dB at worst (ff_hot), startup 7.3 uA and 4.9 us.
       Slow full-scale sines still move the rail more than 5 mV (5.51 mV at
       ff_hot at 4.88 MHz on ``make rail_ripple``, 5.31 mV at tt at 4.9 MHz
       on ``make sine_frequencies``), and the ramp at the ff_rc_high crossing
       moved it 5.05 mV (``make crossings`` at commit 06ff40a); the slow sines
       are listed in signoff/pending. With the bank that tracks and the
       2.6 nF decap the ramp at ff_rc_high gives 2.95 mV (``make crossings``
       at commit c80878f, corner crossings note).
   * - R14
     - The speed sizing took the static margin: INL 0.456 LSB at ff_hot
       with 8 samples, 0.4994 LSB at ss_cold with 24.
     - serious
     - Project rows dnl_systematic and inl_systematic hold the nominal
       transfer (no mismatch) to 0.15 LSB at every corner. Three sizings
       that track over the corners were run (comparator dynamics note,
       Tracking over the corners). One length a type met 0.087 LSB but
       gave 19.73 dB on the sine at ss_cold against 23.31 dB; the two
       shortened variants lost both. The earlier sizing stays.
     - dnl_systematic and inl_systematic at every corner in CI; ``make
       transfer_24`` (24 samples, seed 7, ss_cold and ff_hot).
     - Partly met. dnl_systematic 0.059 to 0.142 LSB (ff_hot), met;
       inl_systematic 0.251 LSB at ss_cold, 0.380 at ff_hot and 0.352 at
       sf_hot, unmet. ``make transfer_24`` (on the same circuits, run before
       the model's rail term was merged): DNL 0.372 LSB and INL 0.495 LSB
       at worst (ss_cold). The regulator's new netlist changed ngspice's
       mismatch draw, and CI's sample 3 at ss_cold now gives INL 0.554 LSB,
       a miss of the specification's inl row (0.454 LSB at worst at the other
       corners). Both are listed in signoff/pending.
   * - R15
     - The aperture figure is taken at one slope, the SNDR error at many:
       the end transitions are crossed at about half the peak slope.
     - serious
     - The model bench prints each code's rising and falling offset at its
       own crossing of the corner's full-scale sine, and their rms.
       Balancing the end comparators' gain stages was run on decks
       (comparator dynamics note, attempt 4) and gains at most 0.10 LSB of
       crest overdrive at comparator 01, which needs 1.15 LSB, so it was
       not built. Grading was not built, since no sizing at the power row
       and the sigma makes the end comparators faster without moving their
       trip points over the corners (R14). The aperture row stays unmet.
     - crossing_offset_rms_ps on the model bench at every corner in CI;
       ``make sigma CORNER=ss_cold`` (100 samples); the hand sigma with the
       gain cell's mismatch.
     - Unmet. The crossing offsets spread 215 to 240 ps rms at tt, 376 to
       603 ps at ss_cold, 135 to 144 ps at ff_hot, 247 to 276 ps at sf_hot
       and 185 to 206 ps at fs_cold over the 4 samples; aperture_rms 154 to
       313 ps. ``make sigma CORNER=ss_cold`` gives 0.74 to 0.93 mV, and the
       hand figure for comparator 15 with the gain cell's mismatch over the
       first stage's gain is 1.094 mV. The sndr row stays open at 21.90 dB
       (ss_cold) with the skew alone giving 22.17 dB there. aperture_rms
       carries out_of_reach in signoff/clotiq.toml with the note's records
       and stays listed in signoff/pending.
   * - R16
     - The sine bench under-drives the trough by 0.8 to 1.5 mV.
     - serious
     - The deck measures vin's extremes over one input period in each of
       two passes and sets the source's amplitude and centre again after
       each, and prints how far vin passes each end transition. The twin
       takes vin as the transistors had it.
     - sine_overdrive_low and sine_overdrive_high (1 LSB within 0.02) at
       every corner in CI.
     - Met. vin passes the first transition by 1.0005 to 1.0007 LSB and the
       last by 0.9993 to 1.0038 LSB at every corner.
   * - m13
     - .ci/run pip-installs into the first python3 on PATH, which a
       Debian-managed python3 refuses.
     - minor
     - .ci/run makes a virtual environment under build/ and installs the
       project's Python packages into it.
     - .ci/run on a clean clone with an empty HOME.
     - Met. .ci/run passes on a clean clone with an empty HOME.
   * - m14
     - The LDO's 200-line decap list says a loop wrote it, and the loop is
       not in the project.
     - minor
     - The decap is twelve instances of one row subcircuit, ldo_decap_row,
       written by hand.
     - LDO netlist; rail rows in CI.
     - Done. The rail_impedance and vrail_pp rows are met at every corner
       with it.
   * - m15
     - CI takes about 200 CPU minutes, and the tt transistor sine runs
       twice.
     - minor
     - The sine bench carries the model's twin, so sine_agreement is gone
       and every corner's transistor sine runs once.
     - .ci/run timed on a clean clone.
     - Partly met. sine_agreement is gone. CI on a clean clone took
       32.4 minutes wall and 224 CPU minutes on 8 cores (CI run of commit
       551b1af), and 31.9 minutes at commit 21e734a, against the 30 minutes
       and about 180 CPU minutes aimed at. At commit eee8489, with the same
       benches, it took 28.9 minutes and 199 CPU minutes.
       Every bench ran 15 to 30% slower there than in the run of commit
       7c4cd33 with the same benches (spec group 1786 s against 1518 s);
       the sizing fault now reruns a short bench, which took the faults
       from 484 to 52 s. Listed in signoff/pending.
   * - m16
     - signoff calls the runs "schematic" although each cells.spice holds
       the extracted bank.
     - minor
     - The project's records read the netlist from cells.spice; the
       'tool:' row stays in signoff/pending.
     - tools/datasheet_table.py names each run's netlist.
     - Open as a 'tool:' row.
   * - m17
     - With the bank at 670 uA and the regulator at 150 uA the power
       margin would be 0.07 mW, not 0.14.
     - minor
     - The bank kept its 474 uA (R14), and the regulator draws 131 uA.
     - power bench at tt in CI.
     - Met. avdd 1.140 mW at tt, 0.46 mW inside the 1.6 mW row.

Findings of the fourth round
----------------------------

The fourth round measured the fourth landing (commit e91a212) on a clean
clone, with the transfer bench at single temperatures and a further
mismatch draw kept outside the project, and read the plan for the next
sizing and for power-down against it. Each row below gives its result and
the run that made it. R18 and R19 belong to the power-down mode, which was
built after that round (power-down note).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 18 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R17
     - Temperature bent the trip-point line: the inl row failed at ss_cold
       (0.554 LSB, sample 3 of 8), on a nominal transfer with 0.251 LSB
       at ss_cold, 0.380 at ff_hot and 0.352 at sf_hot.
     - serious
     - Every comparator's stronger device takes the length at which its
       trip point moves with temperature and process as the line through
       comparators 01 and 15 does, chosen on the comparators alone over
       tt at 0, 27 and 85 C and the four other corners
       (tools/size_comparators.py; comparator dynamics note, attempt 5).
     - dnl_systematic, inl_systematic, dnl and inl at every corner in CI;
       ``make transfer_24``; the tool's ``--judge`` at 0, 27 and 85 C.
     - Met. Nominal INL 0.064 to 0.123 LSB and DNL 0.038 to 0.124 LSB
       over the corners; the inl row 0.303 LSB at worst (ss_cold sample 3)
       and the dnl row 0.305 LSB (CI run of commit a0ce1b3); tt at 0, 27
       and 85 C 0.064, 0.062 and 0.132 LSB (comparators alone);
       ``make transfer_24`` 0.283 LSB of INL at ss_cold and 0.248 at
       ff_hot. The cost is the end comparators' speed: the transistor
       sine falls to 16.92 dB at ss_cold and 19.20 dB at tt, and comparators
       01 and 15 stay silent at ss_cold (CI run of commit a0ce1b3; sndr_transistor
       and comparators_toggle carry out_of_reach).
   * - R18
     - In power-down the output stage's follower conducts from avdd.
     - serious
     - A switch in series with the follower's drain (xfswitch), opened in
       power-down, with the pass gate pulled to avdd (xoffdr); every path
       from avdd listed and cut (power-down note, Entering power-down).
     - pd_current_typical and pd_current at every corner in CI (powerdown
       bench, the avdd current settled in power-down); pd_current_input
       with vin held at 0 V, the ends of the range and avdd.
     - Met. The avdd current in power-down is 0.037 uA at tt and at most
       9.24 uA (ff_hot), 9.29 uA with vin held at either end or a supply
       (CI run of commit a78b748, schematic LDO, extracted bank). At
       ff_hot it is the pass device's leakage, which the weak rail
       pull-down lets hold the rail near 0.35 V (power-down note).
   * - R19
     - pd acts only on edges that the clock sees.
     - serious
     - pd clears the counter, the thermometer and output registers and
       ready at once, and only its release is synchronised, as rst_n's
       is; rst_n clears the counter too (rtl/clotiq_encoder.sv).
     - The Icarus bench encoder_powerdown in CI: the count after a pd
       pulse and after reset, a pulse shorter than a clock, a pulse with
       the clock stopped and restarted 2 us later, pd rising with ready
       high, reset with pd high and low; wake_codes at every corner, with
       the clock running through a power-down and stopped through another.
     - Met. The count is exactly 8192 after a pd pulse and after reset,
       with no failed check and no unknown output (encoder_powerdown),
       and wake_codes gives no code error at any corner, with ready
       32.77 us after pd falls with the clock running and 34.77 us with
       it restarted 2 us late (CI run of commit a78b748).
   * - R20
     - Slow full-scale sines moved the rail 5.31 mV at tt (whole
       converter, 4.9 MHz) and 5.51 mV at ff_hot (regulator with the bank,
       4.88 MHz), against 5 mV.
     - serious
     - xrgain 125k with a smaller lag capacitor, a weaker cascode-bias
       diode that gives xsense more drain voltage, 4.5 pF of Miller
       capacitance and twenty-one rows of decap (2.1 nF) (LDO note, Slow
       sines; Failures).
     - rail_slow_sine at every corner in CI: the regulator with the bank
       and the 20 mV, 1 MHz avdd tone, on a full-scale sine at 5/256 of
       fs.
     - Met with the bank of commit adafcd9, open with the bank of R17.
       rail_slow_sine gave 3.41 mV at tt, 3.00 at ss_cold, 4.82 at ff_hot,
       3.91 at sf_hot and 3.86 at fs_cold (``signoff sim`` at commit
       daded56), with rail_impedance 6.1 to 8.6 ohm, idle phase margin at
       ff_hot 49.86 deg and the regulator at 130.8 uA at tt. The bank that
       tracks draws 706 uA, and the row gives 6.18 mV at ff_hot, 5.20 at
       sf_hot and 5.08 at fs_cold (CI run of commit a0ce1b3, 26 rows of
       decap, which the phase margin needs at the bank's 1.81 mA peak);
       three changes recorded in the LDO note, listed in signoff/pending.
   * - R21
     - The static budget at ss_cold had no margin, and a two-knob solve at
       tt missed it.
     - serious
     - The tool minimises the worst nominal INL over the corners, each
       against its goal (0.10 LSB at ss_cold, 0.15 elsewhere), with the
       floor areas as hard limits and the sigma budget at 1.06 mV; the
       candidates' table records the trade.
     - The candidates' table (comparator dynamics note, attempt 5);
       ``make sigma CORNER=ss_cold``.
     - Met. Nominal INL 0.088 LSB at ss_cold; sigma 0.59 to 0.88 mV over
       100 samples at ss_cold (``make sigma CORNER=ss_cold``, commit
       5f8548a), against 1.06 mV. No candidate met the static goals
       within 0.3 dB of the model's SNDR; the one built costs 5.1 dB at
       ss_cold (16.73 against 21.90 dB, CI run of commit a0ce1b3), and
       sndr keeps its out_of_reach.
   * - m18
     - CI took 34 minutes wall and 220 CPU minutes on 8 cores.
     - minor
     - The model's block runs at longer steps where the offsets move by
       at most 0.007 LSB, the noise gain read from the noise analysis,
       the fit lanes stopped at their crossing and the integration in
       blocks (commits 7945d6f and da2ccbb); the model bench's SNDR
       moved by -0.024 to +0.029 dB a sample at ss_cold and sf_hot.
       Then the LDO's 260 decap nfets listed as one kit device with
       m=260 (commit f97fa94), which had taken about a quarter of every
       bench's run time; ldo_loop, rail_impedance, rail_slow_sine and
       startup gave the same figures.
     - .ci/run timed on a clean clone.
     - Met. CI on a clean clone with an empty HOME took 157 CPU minutes
       and 21.6 minutes wall on 8 cores with the power-down benches
       added (CI run of commit a78b748), against 219 CPU minutes and 31.2
       minutes wall at commit a0ce1b3.
   * - m19
     - The decap stacked cap_mim_m3_2 on cap_mim_m3_1 in the same
       terminal order; met4 is the first's top plate and the second's
       bottom plate, so a parallel stack needs the second reversed.
     - minor
     - cap_mim_m3_2's terminals reversed wherever it sits on
       cap_mim_m3_1: the decap cell and the lag and level-shift
       capacitors (commit 8ce59e1).
     - psrr at tt and the slow-sine rail before and after.
     - Done. Both unchanged to the last digit, as the schematic
       simulates the same either way; the drawn stack waits for the
       regulator's layout (ldo_decap_stack in signoff/pending).
   * - m20
     - tools/balance_gain.py made attempt 4's tables and nothing else
       uses it.
     - minor
     - Removed (commit 85ba3c9); the comparator dynamics note names the
       commit that held it (db3e657) and the one that removed it.
     - none.
     - Done.
   * - R22
     - The drawn LDO core adds about 77 fF of wiring and overlap on gain,
       where gain's resistance and capacitance make the pole nearest the
       loop's crossing: the phase margin at the bank's peak fell to 39.2 deg
       at ff_hot and 39.0 deg at fs_cold (ldo_loop on the extracted core,
       commit 88b855e).
     - serious
     - xcbcap ties the cascode gate to the rail, xrgain 94k in place of
       125k with a larger xlag, 5.4 pF of Miller capacitance in place of
       4.5 pF, and gain's track kept apart from its neighbours (LDO note,
       Circuit; design failures, Loop on the drawn core).
     - ldo_loop on the extracted core at every corner in CI, and the
       regulator and power-down benches on the extracted core.
     - Met, with 1.1 deg to spare: phase margin 46.13 deg at fs_cold and
       gain margin at least 16.42 dB (CI run of commit 3ff7f5e). The lower
       loop gain between 1 and 10 MHz costs the rail on slow sines, 5.12 to
       9.14 mV on the drawn core against 5 mV (rail_slow_sine, same run),
       listed in signoff/pending.
   * - m21
     - The decap stacked its MIM plates over a six-finger nfet, and the
       lower plate straddled diffusion, taps, poly, li and met1, which rule
       capm.10 of the kit's older KLayout deck forbids.
     - minor
     - One nfet gate of 99/15 um a unit, with both plates wholly inside it,
       148 units (2578.4 pF in the netlist, 2622.6 pF extracted at tt) in
       place of 260 cells (2593 pF).
     - signoff/ldo_decap.toml and signoff/ldo.toml in CI (DRC, LVS,
       capacitance); the older deck with FEOL on, by hand outside CI.
     - Met. No capm.10 marker on the decap or on the whole LDO (analog
       core layout note, Decap).
   * - m22
     - The bias's res_high_po units were 1 um wide, a width that the kit
       does not draw.
     - minor
     - 0.69 um by 8.7 um units, the same current within 1%.
     - signoff/bias.toml in CI.
     - Met. 9.58 uA at tt and 7.33 uA at ss_cold on the extracted bias
       (signoff run signoff/bias.toml in the CI run of commit 3ff7f5e).
   * - m23
     - The drawn level shifter's falling edge is slower than the
       schematic's, because its weak latch pmos must charge the wiring on
       x and y: 276 ps against 203 ps at ss_cold in the first drawing.
     - minor
     - Output inverter beside the latch's x side, two contact rows in the
       channel, x and y kept short (design failures, Slow falling edge of
       the drawn level shifter).
     - shifter_delay in signoff/level_shifter_row.toml; every converter
       bench on the extracted row.
     - Met within the row's 1 ns: 263 ps falling and 137 ps rising at
       ss_cold on the extracted row (signoff run
       signoff/level_shifter_row.toml at commit 13cb2d1, outside CI). aperture_rms, already open, moved from 528 to 530 ps at
       ss_cold (CI runs of commits a78b748 and 3ff7f5e).
   * - R23
     - ff, 85 C, high R and C: phase margin 41.3 deg (bank idle, 1.89 V).
     - serious
     - Own amplifier bias, saturated xfsource, 7.2 pF Miller, gain jog.
     - ldo_loop at both crossings.
     - Met: 49.6 deg (corner crossings note).
