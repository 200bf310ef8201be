Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner, and then again later from the plan and the
specification alone. Each finding below is a failing case that held for the
plan. The table gives its severity, what the design does about it and the run
that shows the result. All figures are from the schematic (estimated wire
loads, no extracted layout).

The simulations take device mismatch from the kit's combined models, which
give pfet_01v8_lvt a threshold slope of 10.89 mV um. The kit's binned ngspice
library, the plan and the sizing notes in the schematics use 13.89 mV um.
Which of the two is right has not been settled, so the simulated threshold
sigmas below may be low by up to a quarter for the PMOS share.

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
     - Gate areas from the kit's Pelgrom slopes, at least 16 um2 NMOS and
       40 um2 PMOS (25 um2 for comparators 01 to 04), with the arithmetic
       beside the devices in each xschem cell.
     - dnl and inl rows with 8 samples at every corner in CI; ``make sigma``
       (100 samples, each threshold's sigma).
     - Met in simulation. Worst DNL 0.228 LSB (ss_cold sample 5), worst
       INL 0.237 LSB, over 40 samples. ``make sigma`` at tt gives a
       threshold sigma of 0.49 to 0.91 mV (worst at comparator 08), against
       1.5 mV. With the 13.89 mV um slope, the hand figure in the schematics
       is at most 1.19 mV, still under 1.5 mV.
   * - R2
     - At avdd = 1.69 V the LDO has no headroom for a 310 mV dropout, so the
       rail follows the supply tone.
     - serious
     - Pass device of 480 um at L = 1 um, sized for 200 mV dropout at
       1.69 V with 1.25 times the worst corner's peak bank current.
     - ``make dropout`` (rail against avdd, 1.40 to 1.90 V, five corners);
       supply and psrr rows at sf_hot and ff_hot in CI.
     - Met. With 1.25 times each corner's peak bank current (up to 643 uA at
       ff_hot) the rail sags 2 mV only below avdd = 1.449 V (ff_hot), and at
       1.69 V it is 1.3965 to 1.3986 V (``make dropout``, five corners).
       The supply shift is at most 0.010 LSB, and the worst rejection
       is at sf_hot: 33.6, 29.8 and 57.2 dB.
   * - R3
     - With vin outside the window the bank draws only leakage and the
       light-load loop has about 3 degrees of phase margin.
     - serious
     - The divider carries about 60 uA as a minimum load. The margins are
       taken at vin = 0, the lowest threshold, mid-scale and vrail, and the
       bench prints the worst.
     - ldo_loop row at every corner in CI; ``make ldo_step`` at
       ss_cold (vin from 0 V to mid-scale).
     - Met. Phase margin 55.6 to 59.5 degrees, gain margin 15.0 to 19.4 dB.
       ``make ldo_step`` at ss_cold
       undershoots 93 mV on a 184 uA step, does not overshoot or ring, and
       settles to 1 mV in 6.0 us.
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
     - Met. 16 codes and no code error at all five corners. ``make bank_dc`` at tt puts the
       transitions at 0.584 to 0.780 V (0 C), 0.588 to 0.812 V (27 C) and
       0.599 to 0.882 V (85 C), all inside the span.
   * - R5
     - Fifteen first inverters at L = 1 um pass about 0.9 mA of crowbar
       current against 555 uA for the bank.
     - serious
     - First inverters at 2.5 um (NMOS) and 1.6 um (PMOS) long, and a
       gain cell of minimum devices.
     - power row at tt in CI, which prints the bank's share; ``make
       bank_dc`` prints the bank's peak current.
     - Met. 0.822 mW from avdd at tt, of which the bank's share is
       0.623 mW (346 uA). The bank's DC current peaks at 383 uA at tt
       (``make bank_dc``), under the 555 uA budget.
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
     - Carried in the ripple budget. The LDO has 56 units of 1.82 pF
       (102 pF nominal).
     - rail_impedance row (project's own) at ff_hot, which is cap-low.
     - Unmet, see case 2 of the second review.
   * - m4
     - The stretch SNDR of 24.5 dB leaves 0.17 LSB rms, which the error
       split does not reach.
     - minor
     - None yet. Stated as not reached.
     - sndr_stretch row (model).
     - Not run. The error model is not built yet and stands in
       signoff/pending.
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
     - First inverters shortened and split into two fingers, with more
       current where an area floor forces a wide device. The power bench
       counts the comparators that fail to follow the sine, and the
       project's row comparators_toggle holds that count at 0.
     - comparators_toggle row (power bench at tt) in CI;
       ``make bank_sine`` (bank alone on a bench rail).
     - Unmet. In the whole converter at tt, with vin from 0.573 to
       0.829 V, comparators 01 and 15 never trip. The bank alone on a
       bench rail misses comparator 01, and its other comparators take 1.7
       to 3.9 ns. Listed in signoff/pending, with the per-code delays that
       the model needs.
   * - 2
     - A full-scale sine at a few MHz draws the bank's current at a
       frequency where the decap alone is 159 ohm, so the rail and the
       thresholds move about 1 LSB.
     - serious
     - The project's row rail_impedance holds the rail impedance, with the
       bank at mid-scale, to 16 ohm from 1 kHz to 250 MHz (3.2 mV of ripple
       for 200 uA peak to peak). The loop and decap are not yet sized for
       it.
     - rail_impedance row at every corner in CI.
     - Unmet. Peak 204 to 482 ohm near 1 MHz (482 ohm at ss_cold), 13 to
       16 ohm at 100 MHz. Listed in signoff/pending.
   * - 3
     - The mismatch budget assumes a 16 mV LSB, but the LSB shrinks at the
       cold corners, so the threshold sigma must be smaller there.
     - serious
     - The threshold sigma limit is taken from the smallest LSB of any
       corner, 11.6 mV at ss_cold (mean transitions of
       ``make sigma CORNER=ss_cold``), giving 1.5 mV x 11.6 / 16 = 1.09 mV.
     - ``make sigma CORNER=ss_cold`` (100 samples).
     - Open. The run gives 0.52 to 0.93 mV (worst at comparator 08,
       0.080 LSB) with the combined models' 10.89 mV um PMOS slope. With
       the binned library's 13.89 mV um, the hand figure in the schematics
       reaches 1.19 mV at comparators 04 and 08, and comparators 03, 04, 07,
       08 and 09 exceed 1.09 mV. Listed in signoff/pending until the slope is settled or the
       PMOS areas grow.
