"""The sine bench: the whole converter on a full-scale sine, and the error model on the same input.

Runs benches/sine.sp on this corner's netlists, prints what the deck and the
record give (SNDR, untoggled comparators, rail, end overdrives), then builds
the model from its block runs at this corner and drives it, without noise,
with vin as the transistors had it at the sampling edges, tone included.
Both SNDRs are printed with their difference.
"""

import math
import os
import re
import sys

import numpy as np

from . import agreement, blocks, model_bench, post, sndr
from .model import Converter, Sine, Waveform
from .records import RecordError, command, show

PERIOD = 4e-9
SAMPLES = 256
DECK = "benches/sine.sp"
DECK_FIGURES = ["first_transition_v", "last_transition_v", "lsb_mv", "centre_v", "vrail_pp_mv", "vin_min",
                "vin_max"]


def input_periods(text):
    """The deck's input periods, or SIGNOFF_CYCLES when the run sets them."""
    given = os.environ.get("SIGNOFF_CYCLES")
    if given:
        # signoff passes a parameter swept with --at as a float, 5.0 for 5
        try:
            value = float(given)
        except ValueError:
            value = math.nan
        if not value.is_integer():
            raise RecordError(f"SIGNOFF_CYCLES is '{given}', not a whole number of periods")
        return int(value)
    match = re.search(r"^\.param\s+cycles\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"{DECK} has no .param cycles")
    return int(match.group(1))


def deck_text(setting, text, cycles):
    """The deck with this run's models, netlists, top level and input periods."""
    top = agreement.top_netlist(setting)
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"^\.include\s+circuits/clotiq\.spice\s*$", f".include {top}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.include\s+benches/clock_buffer\.spice\s*$",
                  f".include {setting.folder / 'clock_buffer.spice'}", body, flags=re.MULTILINE)
    if f".include {top}" not in body:
        raise RecordError(f"{DECK} does not include circuits/clotiq.spice as expected")
    body, count = re.subn(r"^\.param\s+cycles\s*=.*$", f".param cycles={cycles}", body, flags=re.MULTILINE)
    if count != 1:
        raise RecordError(f"{DECK} sets .param cycles {count} times, once expected")
    body = re.sub(r"^\.control\s*$", ".control\nset num_threads=1", body, count=1, flags=re.MULTILINE)
    return "\n".join([title, f".include {setting.header}", f".include {setting.netlist}", body, ""])


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RecordError(f"'{text}' is not a number the sine deck's parameters are read as")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"{DECK} has no .param {name}")
    return spice_number(match.group(1))


def transistor_sine(setting):
    """Run the deck; returns what it printed and the time at which the sine starts."""
    text = (setting.root / DECK).read_text()
    cycles = input_periods(text)
    deck = setting.folder / "sine.sp"
    deck.write_text(deck_text(setting, text, cycles))
    printed = blocks.run_deck(setting, deck)
    missing = [name for name in DECK_FIGURES if name not in printed]
    if missing:
        raise RecordError(f"sine.log: {', '.join(missing)} not printed")
    return printed, deck_parameter(text, "sweep") + deck_parameter(text, "approach")


def sampled_input(table, instants, cycles, start, tone, tone_cycles):
    """vin over the record, from the first sampling edge, as the model's input; and a sine fitted to it."""
    # the code read at an instant was sampled a clock and a half earlier
    edges = np.asarray(instants) - 1.5 * PERIOD
    time = np.asarray(table["time"])
    vin = np.asarray(table["vin"])
    inside = (time >= edges[0]) & (time < edges[0] + SAMPLES * PERIOD)
    # ngspice writes a breakpoint's time twice
    inside &= np.concatenate([[True], np.diff(time) > 0])
    tone_phase = 2 * np.pi * tone_cycles / (SAMPLES * PERIOD) * (edges[0] - start)
    recorded = Waveform(samples=SAMPLES, cycles=cycles, time=time[inside] - edges[0], vin=vin[inside],
                        tone=tone, tone_cycles=tone_cycles, tone_phase=tone_phase)

    at_edges = np.interp(edges, time, vin)
    spectrum = np.fft.fft(at_edges) / SAMPLES
    fitted = Sine(samples=SAMPLES, cycles=cycles, centre=float(np.mean(at_edges)),
                  amplitude=2 * abs(spectrum[cycles]), phase=float(np.angle(spectrum[cycles]) + np.pi / 2),
                  tone=tone, tone_cycles=tone_cycles, tone_phase=tone_phase)
    return recorded, fitted


def end_overdrives(time, vin, instants, first, last):
    """How far vin passes the first and the last transition over the record, in LSB of the two."""
    edges = np.asarray(instants) - 1.5 * PERIOD
    time = np.asarray(time)
    inside = (time >= edges[0]) & (time <= edges[-1] + PERIOD)
    if np.count_nonzero(inside) < 2 * len(edges):
        raise RecordError("the record holds too few points of vin to find its extremes")
    if not last > first:
        raise RecordError(f"the last transition ({last:.6g} V) is not above the first ({first:.6g} V)")
    lsb = (last - first) / 14
    vin = np.asarray(vin)[inside]
    return (first - vin.min()) / lsb, (vin.max() - last) / lsb


def work():
    setting = blocks.Setting.from_environment()
    printed, start = transistor_sine(setting)
    for name in DECK_FIGURES:
        show(name, printed[name])
    figures, (table, instants, codes, cycles) = post.sine_results(setting.folder, setting.dvdd / 2, SAMPLES,
                                                                  PERIOD)
    for name, value in figures.items():
        show(name, value)
    low, high = end_overdrives(table["time"], table["vin"], instants, printed["first_transition_v"],
                               printed["last_transition_v"])
    show("overdrive_low_lsb", low)
    show("overdrive_high_lsb", high)

    # the transistors are silent in a transient, so the model runs without noise
    found = model_bench.characterised(setting, noise_runs=False)
    model_bench.write_parameters(setting, found.comparators, found.rail)
    converter = Converter(found.comparators, found.rail).with_errors(noise=False)
    recorded, fitted = sampled_input(table, instants, cycles, start, model_bench.TONE,
                                     model_bench.tone_cycles(SAMPLES))
    modelled = converter.codes(recorded)
    model_sndr = sndr.sndr_db(modelled, cycles)
    np.savetxt(setting.folder / "twin_codes.txt", np.column_stack([codes, modelled]), fmt="%d",
               header="transistor model", comments="")
    show("model_sndr_db", model_sndr)
    show("sndr_gap_db", abs(model_sndr - figures["sndr_db"]))
    show("codes_differing", int(np.count_nonzero(modelled != codes)))
    show("model_fitted_sine_sndr_db", sndr.sndr_db(converter.codes(fitted), cycles))
    show("input_amplitude_lsb", fitted.amplitude / found.comparators.lsb)
    show("input_centre_v", fitted.centre)
    model_bench.show_dynamics(found)


def main():
    return command(work)


if __name__ == "__main__":
    sys.exit(main())
