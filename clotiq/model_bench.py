"""The model bench: block runs at this corner and sample, then the error model's records.

Run by signoff as a command bench from the project's root. Prints figures as
'name = number' and exits non-zero when a block run or a record fails.
"""

import json
import sys

import numpy as np

from . import blocks, characterise, linearity, sndr
from .model import Comparators, Converter, Rail, coherent_cycles, full_scale_sine
from .records import RecordError, command, show

SAMPLES = 4096
BUDGET_SAMPLES = 2**15
SECOND_SLOPE = 0.25     # LSB/ns, for the aperture offsets' slope exponent
TONE = 20e-3            # V peak on avdd
TONE_FREQUENCY = 1e6


def exponents(fast, slow, fast_slope, slow_slope):
    """alpha in tau ~ s**-alpha from offsets at two slopes."""
    if np.any(fast <= 0) or np.any(slow <= 0):
        raise RecordError("an aperture offset is not positive, so no slope law can be fitted")
    return np.log(slow / fast) / np.log(fast_slope / slow_slope)


def comparators_from(static, fast, slow, noise):
    """The model's comparators from the static and aperture block runs."""
    return Comparators(
        thresholds=static.thresholds, rail_slope=static.rail_slope,
        rising=fast.rising, falling=fast.falling, reference_slope=fast.slope,
        rising_exponent=exponents(fast.rising, slow.rising, fast.slope, slow.slope),
        falling_exponent=exponents(fast.falling, slow.falling, fast.slope, slow.slope),
        noise=noise, supply_slope=static.supply_slope, temperature_slope=static.temperature_slope)


def characterised(setting):
    """Every block run the model needs, at this corner and sample."""
    static = characterise.static(setting)
    fast = characterise.aperture(setting, static.thresholds)
    slow = characterise.aperture(setting, static.thresholds, slope_lsb_ns=SECOND_SLOPE)
    rail = characterise.rail(setting, static.thresholds[len(static.thresholds) // 2])
    noise = characterise.noise(setting, static.thresholds)
    if not 0.8 < noise.resistor_ratio < 1.25:
        raise RecordError(f"a res_high_po gives {noise.resistor_ratio:.3f} of its thermal noise in .noise")

    comparators = comparators_from(static, fast, slow, noise.input_rms)
    model_rail = Rail(vin=static.vin, current=static.current, frequency=rail.frequency,
                      impedance=rail.impedance, supply=rail.supply)
    return comparators, model_rail, noise


def tone_cycles(samples):
    return max(1, int(round(TONE_FREQUENCY * samples / 250e6)))


def sine_sndr(converter, samples):
    comparators = converter.comparators
    record = full_scale_sine(comparators, samples, coherent_cycles(samples, 0.2), TONE, tone_cycles(samples))
    return sndr.sndr_db(converter.codes(record), record.cycles)


def budget(converter):
    """DNL by code density and SNDR with one error term at a time."""
    comparators = converter.comparators
    record = full_scale_sine(comparators, BUDGET_SAMPLES, coherent_cycles(BUDGET_SAMPLES, 0.2),
                             TONE, tone_cycles(BUDGET_SAMPLES))
    terms = ("mismatch", "ripple", "noise", "skew")
    figures = {}
    for term in terms + ("all",):
        settings = {name: (term == name or term == "all") for name in terms}
        model = converter.with_errors(**settings)
        codes = model.codes(record)
        figures[f"dnl_{term}_lsb"] = linearity.from_sine_histogram(codes).worst_dnl
        figures[f"sndr_{term}_db"] = sndr.sndr_db(codes, record.cycles)
    return figures


def write_parameters(setting, comparators, rail):
    parameters = {name: np.asarray(getattr(comparators, name)).tolist()
                  for name in ("thresholds", "rail_slope", "rising", "falling", "rising_exponent",
                               "falling_exponent", "noise", "supply_slope", "temperature_slope")}
    parameters["reference_slope"] = comparators.reference_slope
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
    comparators, rail, noise = characterised(setting)
    write_parameters(setting, comparators, rail)
    converter = Converter(comparators, rail, seed=seed_number(setting))

    lsb = comparators.lsb
    show("lsb_mv", lsb * 1e3)
    show("first_transition_v", comparators.thresholds[0])
    show("last_transition_v", comparators.thresholds[-1])
    skew = np.concatenate([comparators.rising, comparators.falling])
    show("aperture_rms_ps", np.std(skew) * 1e12)
    show("noise_estimate_lsb", float(np.max(comparators.noise)) / lsb)
    show("resistor_noise_ratio", noise.resistor_ratio)
    show("rail_slope_top", comparators.rail_slope[-1])
    tone_gain = abs(rail.response("supply", tone_cycles(SAMPLES) * 250e6 / SAMPLES))
    show("tone_threshold_lsb", float(np.max(comparators.rail_slope)) * tone_gain * TONE / lsb)

    show("sndr_db", sine_sndr(converter, SAMPLES))
    show("sndr_no_tone_db", sndr.sndr_db(
        converter.codes(full_scale_sine(comparators, SAMPLES, coherent_cycles(SAMPLES, 0.2))),
        coherent_cycles(SAMPLES, 0.2)))
    show("sndr_256_db", sine_sndr(converter, 256))
    for name, value in budget(converter).items():
        show(name, value)


def main():
    return command(work)


if __name__ == "__main__":
    sys.exit(main())
