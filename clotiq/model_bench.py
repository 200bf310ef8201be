"""The model bench: block runs at this corner and sample, then the error model's records.

Run by signoff as a command bench from the project's root. Prints figures as
'name = number' and exits non-zero when a block run or a record fails.
"""

import json
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import blocks, characterise, fitting, linearity, sndr
from .model import (COMPARATORS, Comparators, Converter, Errors, Rail, Trace, coherent_cycles,
                    full_scale_sine)
from .records import RecordError, command, show

SAMPLES = 4096
BUDGET_SAMPLES = 2**15
SECOND_SLOPE = 0.25     # LSB/ns
GAIN_WIDTH = 0.1        # LSB either side of a transition over which its static gain is taken
TONE = 20e-3            # V peak on avdd
TONE_FREQUENCY = 1e6
INPUT_FREQUENCIES = (1e6, 10e6, 25e6, 50e6, 75e6, 100e6, 125e6)
RATE = 250e6


@dataclass
class Characterised:
    comparators: Comparators
    rail: Rail
    noise: object           # characterise.Noise
    runs: list              # characterise.Edges at the three slopes
    fit: object             # fitting.Fit
    crest: object           # characterise.Crest


def node_from(static):
    """What the fit holds fixed, from the recorded transfer: trip point, rails and gain at the transition."""
    transfer = static.transfer
    lsb = (static.thresholds[-1] - static.thresholds[0]) / (COMPARATORS - 1)
    floor, ceiling = transfer.rails
    return fitting.Node(thresholds=static.thresholds, trip=transfer.at_transition(), floor=floor, ceiling=ceiling,
                        static_gain=transfer.gain(GAIN_WIDTH * lsb), rail_slope=static.rail_slope, rails=static.rails)


def comparators_from(static, fit, noise):
    """The model's comparators from the static block runs and the fitted dynamics."""
    node = node_from(static)
    return Comparators(
        thresholds=static.thresholds, rail_slope=static.rail_slope, trip=node.trip, floor=node.floor,
        ceiling=node.ceiling, gain_rise=fit.gain_rise, gain_fall=fit.gain_fall, tau_rise=fit.tau_rise,
        tau_fall=fit.tau_fall, delay_rise=fit.delay_rise, delay_fall=fit.delay_fall, noise=noise,
        static_gain=node.static_gain, supply_slope=static.supply_slope,
        temperature_slope=static.temperature_slope, rails=static.rails)


def dynamics(setting, static):
    """Ramps at the three slopes and the crest pulses, and the fit to both."""
    runs = [characterise.aperture(setting, static.thresholds),
            characterise.aperture(setting, static.thresholds, slope_lsb_ns=SECOND_SLOPE),
            characterise.slow_aperture(setting, static.thresholds)]
    crest = characterise.crest(setting, static.thresholds)
    fit = fitting.fit(node_from(static), runs, crest)
    return runs, fit, crest


def characterised(setting, noise_runs=True):
    """Every block run the model needs, at this corner and sample; without noise_runs, the transistors' twin."""
    static = characterise.static(setting, extras=noise_runs)
    runs, fit, crest = dynamics(setting, static)
    rail = characterise.rail(setting, static.thresholds[len(static.thresholds) // 2])
    noise = None
    input_noise = np.zeros(len(static.thresholds))
    if noise_runs:
        noise = characterise.noise(setting, static.thresholds)
        if not 0.8 < noise.resistor_ratio < 1.25:
            raise RecordError(f"a res_high_po gives {noise.resistor_ratio:.3f} of its thermal noise in .noise")
        input_noise = noise.input_rms

    comparators = comparators_from(static, fit, input_noise)
    model_rail = Rail(vin=static.vin, current=static.current, frequency=rail.frequency,
                      impedance=rail.impedance, supply=rail.supply)
    return Characterised(comparators, model_rail, noise, runs, fit, crest)


def crest_trips(comparators, crest):
    """When the model's comparators trip in each period of the crest run, and when they turn back."""
    # the crest run's own rail, as in the fit
    converter = Converter(comparators, None, Errors(noise=False))
    events = converter.events(Trace(crest.time, crest.vin, vrail=crest.vrail))
    periods = np.asarray(crest.periods)
    tripped, released = {}, {}
    for index, rises in characterise.CREST_COMPARATORS.items():
        mine = events.comparator == index
        tripped[index] = characterise.first_in_periods(events.time[mine & (events.rises == rises)], periods)
        released[index] = characterise.next_after(events.time[mine & (events.rises != rises)], tripped[index])
    return tripped, released


def trip_bounds(overdrives, tripped):
    """The largest overdrive that does not trip and the smallest that does (nan where there is none)."""
    overdrives = np.asarray(overdrives)
    tripped = np.asarray(tripped, dtype=bool)
    quiet = overdrives[~tripped]
    loud = overdrives[tripped]
    return (float(quiet.max()) if quiet.size else np.nan), (float(loud.min()) if loud.size else np.nan)


def show_dynamics(characterised):
    """The fit's parameters, its residual against the ramps, and the crest runs against the model."""
    comparators = characterised.comparators
    fit = characterised.fit
    for name in ("rise", "fall"):
        gain = getattr(comparators, f"gain_{name}") / comparators.static_gain
        tau = getattr(comparators, f"tau_{name}")
        show(f"gain_{name}_min", float(np.min(gain)))
        show(f"gain_{name}_max", float(np.max(gain)))
        show(f"tau_{name}_ns_min", float(np.min(tau)) * 1e9)
        show(f"tau_{name}_ns_max", float(np.max(tau)) * 1e9)
    show("delay_ns_min", float(np.min([comparators.delay_rise, comparators.delay_fall])) * 1e9)
    show("delay_ns_max", float(np.max([comparators.delay_rise, comparators.delay_fall])) * 1e9)
    errors = np.concatenate([fit.fitted[key] - fit.measured[key] for key in fit.measured])
    show("fit_error_rms_ps", float(np.sqrt(np.mean(errors ** 2))) * 1e12)
    show("fit_error_worst_ps", float(np.max(np.abs(errors))) * 1e12)
    for run in characterised.runs:
        for rising in (True, False):
            error = fit.fitted[run.name, rising] - fit.measured[run.name, rising]
            lsb = comparators.lsb
            show(f"fit_{run.name}_{'rise' if rising else 'fall'}_worst_lsb",
                 float(np.max(np.abs(error))) * run.slope / lsb)

    crest = characterised.crest
    modelled, released = crest_trips(comparators, crest)
    disagreements = 0
    late = []
    for index in crest.tripped:
        name = f"{index + 1:02d}"
        late += [modelled[index] - crest.edges[index], released[index] - crest.releases[index]]
        modelled[index] = np.isfinite(modelled[index])
        for source, tripped in (("transistor", crest.tripped[index]), ("model", modelled[index])):
            quiet, loud = trip_bounds(crest.overdrives[index], tripped)
            # a comparator that trips on every period, or on none, has one bound only
            if np.isfinite(quiet):
                show(f"crest{name}_{source}_quiet_lsb", quiet)
            if np.isfinite(loud):
                show(f"crest{name}_{source}_trips_lsb", loud)
        disagreements += sum(a != b for a, b in zip(crest.tripped[index], modelled[index]))
    show("crest_disagreements", disagreements)
    late = np.concatenate(late)
    if np.any(np.isfinite(late)):
        show("crest_edge_error_worst_ps", float(np.nanmax(np.abs(late))) * 1e12)


def sine_sndr(converter, samples, fraction=1.0):
    comparators = converter.comparators
    record = full_scale_sine(comparators, samples, coherent_cycles(samples, 0.2), TONE, tone_cycles(samples),
                             fraction=fraction)
    return sndr.sndr_db(converter.codes(record), record.cycles)


def show_crossing_offsets(converter, samples):
    """Each code's rising and falling offset where the corner's full-scale sine crosses it, and their rms.

    An end comparator that misses the sine's crests has no offset; it is
    counted in crossing_missed and left out of the mean and rms.
    """
    record = full_scale_sine(converter.comparators, samples, coherent_cycles(samples, 0.2))
    rising, falling = converter.crossing_offsets(record)
    missed = np.isnan(rising) | np.isnan(falling)
    for index in np.nonzero(~missed)[0]:
        show(f"crossing_rise{index + 1:02d}_ps", rising[index] * 1e12)
        show(f"crossing_fall{index + 1:02d}_ps", falling[index] * 1e12)
    show("crossing_missed", int(np.count_nonzero(missed)))
    if np.count_nonzero(~missed) < 2:
        raise RecordError("fewer than two comparators follow the full-scale sine in the model")
    both = np.concatenate([rising[~missed], falling[~missed]])
    show("crossing_offset_mean_ns", float(np.mean(both)) * 1e9)
    show("crossing_offset_rms_ps", float(np.std(both)) * 1e12)


def cycles_near(frequency, samples):
    """The odd cycle count nearest `frequency`, below Nyquist and coprime with the record."""
    target = frequency * samples / RATE
    candidates = [cycles for cycles in range(1, samples // 2, 2) if math.gcd(cycles, samples) == 1]
    return min(candidates, key=lambda cycles: abs(cycles - target))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02


def resolution_bandwidth(frequencies, sndrs, drop=3.0):
    """Where SNDR first falls `drop` dB below its value at the lowest frequency, interpolated; None if it never does."""
    floor = sndrs[0] - drop
    for index in range(1, len(frequencies)):
        if sndrs[index] <= floor:
            low, high = frequencies[index - 1], frequencies[index]
            fraction = (sndrs[index - 1] - floor) / (sndrs[index - 1] - sndrs[index])
            return low + fraction * (high - low)
    return None


def show_frequency_sweep(converter, samples, known=None):
    """SNDR and ENOB of the full-scale sine, tone included, at each input frequency, and the ERB.

    known maps a cycle count to the SNDR of that very record where it has
    been taken already (sndr_db's record is the sweep's 49.99 MHz point).
    """
    comparators = converter.comparators
    known = known or {}
    frequencies, sndrs = [], []
    for nominal in INPUT_FREQUENCIES:
        cycles = cycles_near(nominal, samples)
        record = full_scale_sine(comparators, samples, cycles, TONE, tone_cycles(samples))
        value = known[cycles] if cycles in known else sndr.sndr_db(converter.codes(record), cycles)
        name = f"f{round(nominal / 1e6):03d}mhz"
        show(f"input_{name}_mhz", record.frequency / 1e6)
        show(f"sndr_{name}_db", value)
        show(f"enob_{name}_bits", enob(value))
        frequencies.append(record.frequency)
        sndrs.append(value)
    bandwidth = resolution_bandwidth(frequencies, sndrs)
    if bandwidth is None:
        show("erb_above_mhz", frequencies[-1] / 1e6)
    else:
        show("erb_mhz", bandwidth / 1e6)


def tone_cycles(samples):
    return max(1, int(round(TONE_FREQUENCY * samples / 250e6)))


DENSITY_OVERDRIVES = (1, 2, 3, 4)     # LSB past the end transitions, in turn


def density_dnl(model, codes, record):
    """Worst DNL by code density, and the overdrive it needed.

    The full-scale sine's codes serve when they hold both end codes. Where
    an end comparator misses the crests, as at ss_cold, the same record is
    driven further past the ends until both end codes appear.
    """
    comparators = model.comparators
    for overdrive in DENSITY_OVERDRIVES:
        if overdrive > DENSITY_OVERDRIVES[0]:
            wider = full_scale_sine(comparators, record.samples, record.cycles, record.tone, record.tone_cycles,
                                    fraction=(COMPARATORS // 2 + overdrive) / (COMPARATORS // 2 + 1))
            codes = model.codes(wider)
        if np.any(codes == 0) and np.any(codes == COMPARATORS):
            return linearity.from_sine_histogram(codes).worst_dnl, overdrive
    raise RecordError(f"the sine misses an end code even {DENSITY_OVERDRIVES[-1]} LSB past the ends")


def budget(converter):
    """DNL by code density and SNDR with one error term at a time."""
    comparators = converter.comparators
    record = full_scale_sine(comparators, BUDGET_SAMPLES, coherent_cycles(BUDGET_SAMPLES, 0.2),
                             TONE, tone_cycles(BUDGET_SAMPLES))
    terms = ("mismatch", "ripple", "noise", "skew")
    figures = {}
    overdrives = []
    for term in terms + ("all",):
        settings = {name: (term == name or term == "all") for name in terms}
        model = converter.with_errors(**settings)
        codes = model.codes(record)
        figures[f"dnl_{term}_lsb"], overdrive = density_dnl(model, codes, record)
        overdrives.append(overdrive)
        figures[f"sndr_{term}_db"] = sndr.sndr_db(codes, record.cycles)
    figures["dnl_overdrive_lsb"] = max(overdrives)
    return figures


def write_parameters(setting, comparators, rail):
    parameters = {name: np.asarray(getattr(comparators, name)).tolist()
                  for name in ("thresholds", "rail_slope", *Comparators.NODE, "delay_rise", "delay_fall",
                               "noise", "static_gain", "supply_slope", "temperature_slope", "rails")
                  if getattr(comparators, name) is not None}
    parameters["rail"] = {"vin": rail.vin.tolist(), "current": rail.current.tolist(),
                          "frequency": rail.frequency.tolist(),
                          "impedance": [[value.real, value.imag] for value in rail.impedance],
                          "supply": [[value.real, value.imag] for value in rail.supply]}
    parameters["corner"] = setting.corner
    parameters["seed"] = setting.seed
    (setting.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))


def seed_number(setting):
    return int(setting.seed) if setting.seed.isdigit() else 1


def work():
    setting = blocks.Setting.from_environment()
    found = characterised(setting)
    comparators, rail, noise = found.comparators, found.rail, found.noise
    write_parameters(setting, comparators, rail)
    converter = Converter(comparators, rail, seed=seed_number(setting))

    lsb = comparators.lsb
    show("lsb_mv", lsb * 1e3)
    show("first_transition_v", comparators.thresholds[0])
    show("last_transition_v", comparators.thresholds[-1])
    fast = found.runs[0]
    show("aperture_rms_ps", np.std(np.concatenate([fast.offsets(True), fast.offsets(False)])) * 1e12)
    show("noise_estimate_lsb", float(np.max(comparators.noise)) / lsb)
    show("resistor_noise_ratio", noise.resistor_ratio)
    show("rail_slope_top", comparators.rail_slope[-1])
    tone_gain = abs(rail.response("supply", tone_cycles(SAMPLES) * 250e6 / SAMPLES))
    show("tone_threshold_lsb", float(np.max(comparators.rail_slope)) * tone_gain * TONE / lsb)
    show_dynamics(found)

    main_sndr = sine_sndr(converter, SAMPLES)
    show("sndr_db", main_sndr)
    show("sndr_no_tone_db", sndr.sndr_db(
        converter.codes(full_scale_sine(comparators, SAMPLES, coherent_cycles(SAMPLES, 0.2))),
        coherent_cycles(SAMPLES, 0.2)))
    show("sndr_256_db", sine_sndr(converter, 256))
    show("sndr_half_db", sine_sndr(converter, SAMPLES, fraction=0.5))
    show_frequency_sweep(converter, SAMPLES, known={coherent_cycles(SAMPLES, 0.2): main_sndr})
    show_crossing_offsets(converter, SAMPLES)
    for name, value in budget(converter).items():
        show(name, value)


def main():
    return command(work)


if __name__ == "__main__":
    sys.exit(main())
