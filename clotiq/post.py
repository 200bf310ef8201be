"""Figures from the records that the benches write, printed as 'name = number'.

Run by signoff after each run of a deck, from the project root, with the run
folder in SIGNOFF_DIR. Any unreadable or incomplete record exits non-zero.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import linearity, ramp, sndr
from .records import RecordError, command, read_table, show

COMPARATORS = 15


def run_folder(arguments):
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no run folder: give --folder or set SIGNOFF_DIR")
    return Path(folder)


def logic_threshold(arguments):
    dvdd = arguments.dvdd if arguments.dvdd is not None else os.environ.get("SIGNOFF_DVDD")
    if dvdd is None:
        raise RecordError("no dvdd: give --dvdd or set SIGNOFF_DVDD")
    return float(dvdd) / 2


def output_names():
    return [f"out{index:02d}" for index in range(1, COMPARATORS + 1)]


def ramp_figures(arguments):
    table = read_table(run_folder(arguments) / "ramp.txt", ["time", "vin", "code0", "code1", "code2", "code3"])
    time = np.asarray(table["time"])
    start = arguments.start
    stop = start + (arguments.samples - 0.5) * arguments.period
    window = (time >= start - 1e-12) & (time <= stop)
    if np.count_nonzero(window) != arguments.samples:
        raise RecordError(f"{np.count_nonzero(window)} samples in the window, {arguments.samples} expected")

    bits = np.array([np.asarray(table[f"code{bit}"])[window] for bit in range(4)])
    codes = ramp.binary_codes(bits, logic_threshold(arguments))
    show("codes_present", ramp.codes_present(codes))
    show("code_errors", ramp.code_errors(codes))
    show("first_code", codes[0])
    show("last_code", codes[-1])

    if arguments.keep:
        vin = np.asarray(table["vin"])[window]
        np.savetxt(run_folder(arguments) / "ramp_codes.txt", np.column_stack([time[window], vin, codes]),
                   header="time vin code", comments="", fmt="%.9g")


def sweep(folder, name):
    table = read_table(folder / name, ["vin", *output_names()])
    return np.asarray(table["vin"]), np.array([table[output] for output in output_names()])


def transfer_figures(arguments):
    vin, levels = sweep(run_folder(arguments), "transfer.txt")
    codes = linearity.thermometer_codes(levels, logic_threshold(arguments))
    result = linearity.from_histogram(vin, codes)
    show("dnl_lsb", result.worst_dnl)
    show("inl_lsb", result.worst_inl)
    show("lsb_mv", result.lsb * 1e3)
    show("first_transition_v", result.transitions[0])
    show("last_transition_v", result.transitions[-1])
    for index, width in enumerate(result.dnl, start=1):
        show(f"dnl{index:02d}", width)


def supply_figures(arguments):
    folder = run_folder(arguments)
    threshold = logic_threshold(arguments)
    edges = {}
    lsbs = []
    for side in ("low", "high"):
        vin, levels = sweep(folder, f"supply_{side}.txt")
        edges[side] = np.array([linearity.crossings(vin, level, threshold) for level in levels])
        lsbs.append((edges[side][-1] - edges[side][0]) / (COMPARATORS - 1))
    lsb = float(np.mean(lsbs))
    shifts = (edges["high"] - edges["low"]) / lsb
    show("shift_lsb", float(np.max(np.abs(shifts))))
    show("lsb_mv", lsb * 1e3)
    for index, shift in enumerate(shifts, start=1):
        show(f"shift{index:02d}", shift)


def rising_counts(time, levels, start, stop, threshold):
    window = (time >= start) & (time <= stop)
    return [sndr.rising_edges(time[window], np.asarray(level)[window], threshold).size for level in levels]


SHIFTERS = [f"xdut.d{index:02d}" for index in range(1, COMPARATORS + 1)]


def sine_record(folder, threshold, samples, period):
    """The sine bench's record: its table, the read instants, the codes read there and the input periods."""
    bits = [f"code{bit}" for bit in range(4)]
    table = read_table(Path(folder) / "sine.txt", ["time", "clk", *bits, "vin", "cycles", *SHIFTERS])
    time = np.asarray(table["time"])

    # read each code in the middle of its clock period, once it has settled
    edges = sndr.rising_edges(time, table["clk"], threshold)
    instants = sndr.read_instants(edges, samples, period)
    levels = [table[bit] for bit in bits]
    codes = ramp.binary_codes(sndr.settled_bits(time, levels, instants, 2 * threshold, period / 4), 0.5)

    cycles = np.asarray(table["cycles"])
    if np.ptp(cycles) > 1e-6 or abs(cycles[0] - round(cycles[0])) > 1e-6:
        raise RecordError("the cycles column does not hold one whole number of input periods")
    cycles = int(round(cycles[0]))
    tone = sndr.strongest_bin(np.interp(instants, time, table["vin"]))
    if tone != cycles:
        raise RecordError(f"vin peaks in bin {tone}, the deck set {cycles} periods")
    return table, instants, codes, cycles


def sine_results(folder, threshold, samples, period):
    """SNDR, codes present and the comparators that do not follow the sine, from the sine bench's record."""
    table, instants, codes, cycles = sine_record(folder, threshold, samples, period)
    time = np.asarray(table["time"])

    # every level-shifted output must rise once an input period
    start = instants[0] - period / 2
    stop = start + samples * period
    counts = rising_counts(time, [table[name] for name in SHIFTERS], start, stop, threshold)
    figures = {"sndr_db": sndr.sndr_db(codes, cycles), "codes_present": ramp.codes_present(codes),
               "untoggled": sum(abs(count - cycles) > 1 for count in counts),
               "fewest_rising_edges": min(counts), "most_rising_edges": max(counts)}
    return figures, (table, instants, codes, cycles)


def sine_figures(arguments):
    figures, _ = sine_results(run_folder(arguments), logic_threshold(arguments), arguments.samples,
                              arguments.period)
    for name, value in figures.items():
        show(name, value)


WAKE_RAMP_SAMPLES = 141     # from ready's rise to 3 clocks past the 128-clock ramp


def wake_case(time, ready, codes, threshold, entry, period):
    """Hold errors from pd rising to ready rising, and the ramp's codes after it."""
    rises = sndr.rising_edges(time, ready, threshold)
    rises = rises[rises > entry]
    if not rises.size:
        raise RecordError(f"ready does not rise after the power-down at {entry:.4g} s")
    ready_at = rises[0]

    # code 0 and ready low from pd rising to ready rising
    holding = (time >= entry) & (time < ready_at)
    hold_errors = int(np.count_nonzero(np.diff(np.concatenate([[0], (codes[holding] != 0).astype(int)])) == 1))

    # the ramp, each code read in the middle of its clock period
    instants = ready_at + period / 2 + period * np.arange(WAKE_RAMP_SAMPLES)
    if instants[-1] > time[-1]:
        raise RecordError("the record ends before the ramp's last sample")
    samples = codes[np.searchsorted(time, instants, side="right") - 1]
    return ready_at, hold_errors, samples


def wake_codes_figures(arguments):
    columns = ["time", "pd", "ready", "code0", "code1", "code2", "code3"]
    table = read_table(run_folder(arguments) / "wake_codes.txt", columns)
    threshold = logic_threshold(arguments)
    time = np.asarray(table["time"])
    bits = np.array([table[f"code{bit}"] for bit in range(4)])
    codes = ramp.binary_codes(bits, threshold)

    entries = sndr.rising_edges(time, table["pd"], threshold)
    releases = sndr.rising_edges(time, -np.asarray(table["pd"]), -threshold)
    if entries.size != 2 or releases.size != 2:
        raise RecordError(f"pd rises {entries.size} and falls {releases.size} times, twice each expected")

    # the clock runs through the first power-down and is stopped through the second
    total = 0
    for name, entry, release in zip(("running", "stopped"), entries, releases):
        ready_at, hold_errors, samples = wake_case(time, table["ready"], codes, threshold, entry, arguments.period)
        errors = ramp.code_errors(samples)
        present = ramp.codes_present(samples)
        show(f"hold_errors_{name}", hold_errors)
        show(f"code_errors_{name}", errors)
        show(f"codes_present_{name}", present)
        show(f"ready_after_pd_us_{name}", (ready_at - release) * 1e6)
        total += hold_errors + errors + (16 - present)
    show("wake_codes", total)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clotiq.post")
    parser.add_argument("record", choices=["ramp", "transfer", "supply", "sine", "wake_codes"])
    parser.add_argument("--folder")
    parser.add_argument("--dvdd", type=float)
    parser.add_argument("--start", type=float, default=0.0, help="time of the first counted sample, s")
    parser.add_argument("--period", type=float, default=4e-9)
    parser.add_argument("--samples", type=int, default=256)
    parser.add_argument("--keep", action="store_true", help="write the sampled codes beside the record")
    arguments = parser.parse_args(argv)

    figures = {"ramp": ramp_figures, "transfer": transfer_figures, "supply": supply_figures, "sine": sine_figures,
               "wake_codes": wake_codes_figures}
    return command(figures[arguments.record], arguments)


if __name__ == "__main__":
    sys.exit(main())
