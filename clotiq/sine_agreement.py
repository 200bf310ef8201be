"""The model against the transistor sine bench, on the same input.

Runs the sine bench's deck on the whole converter, reads the input at each
sampling edge, and drives the model, built from its block runs at this
corner, with a sine of the same centre, amplitude and phase and the same
supply tone. Both SNDRs are printed with their difference. The model runs
without noise here, because the transistors are silent in a transient.
"""

import re
import sys

import numpy as np

from . import agreement, blocks, model_bench, post, sndr
from .model import Converter, Sine
from .records import RecordError, command, show

PERIOD = 4e-9
SAMPLES = 256
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise RecordError(f"'{text}' is not a number the sine deck's parameters are read as")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameter(text, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"the sine deck has no .param {name}")
    return spice_number(match.group(1))


def transistor_sine(setting):
    """Run benches/sine.sp on the netlists of this corner; returns its record and the sine's start."""
    text = (setting.root / "benches/sine.sp").read_text()
    top = agreement.top_netlist(setting)
    lines = text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    body = re.sub(r"^\.include\s+circuits/clotiq\.spice\s*$", f".include {top}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.include\s+benches/clock_buffer\.spice\s*$",
                  f".include {setting.folder / 'clock_buffer.spice'}", body, flags=re.MULTILINE)
    if f".include {top}" not in body:
        raise RecordError("the sine deck does not include circuits/clotiq.spice as expected")
    body = re.sub(r"^\.control\s*$", ".control\nset num_threads=1", body, count=1, flags=re.MULTILINE)
    deck = setting.folder / "sine.sp"
    deck.write_text("\n".join([title, f".include {setting.header}", f".include {setting.netlist}", body, ""]))
    blocks.run_deck(setting, deck)
    start = deck_parameter(text, "sweep") + deck_parameter(text, "approach")
    return post.sine_record(setting.folder, setting.dvdd / 2, SAMPLES, PERIOD), start


def same_input(table, instants, cycles, start, tone, tone_cycles):
    """A model sine with the centre, amplitude and phase of vin at the sampling edges."""
    # the code read at an instant was sampled a clock and a half earlier
    edges = np.asarray(instants) - 1.5 * PERIOD
    vin = np.interp(edges, table["time"], table["vin"])
    spectrum = np.fft.fft(vin) / SAMPLES
    amplitude = 2 * abs(spectrum[cycles])
    phase = float(np.angle(spectrum[cycles]) + np.pi / 2)
    tone_phase = 2 * np.pi * tone_cycles / (SAMPLES * PERIOD) * (edges[0] - start)
    return Sine(samples=SAMPLES, cycles=cycles, centre=float(np.mean(vin)), amplitude=amplitude,
                tone=tone, tone_cycles=tone_cycles, phase=phase, tone_phase=tone_phase)


def work():
    setting = blocks.Setting.from_environment()
    comparators, rail, _ = model_bench.characterised(setting)
    converter = Converter(comparators, rail).with_errors(noise=False)

    (table, instants, codes, cycles), start = transistor_sine(setting)
    transistor = sndr.sndr_db(codes, cycles)
    record = same_input(table, instants, cycles, start, model_bench.TONE, model_bench.tone_cycles(SAMPLES))
    modelled = sndr.sndr_db(converter.codes(record), cycles)

    show("transistor_sndr_db", transistor)
    show("model_sndr_db", modelled)
    show("sndr_gap_db", abs(modelled - transistor))
    show("input_amplitude_lsb", record.amplitude / comparators.lsb)
    show("input_centre_v", record.centre)
    show("codes_differing", int(np.count_nonzero(converter.codes(record) != codes)))


def main():
    return command(work)


if __name__ == "__main__":
    sys.exit(main())
