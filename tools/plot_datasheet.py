#!/usr/bin/env python3
"""The datasheet's plots, drawn from the run folders of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from clotiq import linearity, post, sndr  # noqa: E402
from clotiq.records import RecordError, read_table  # noqa: E402
from datasheet_table import RunError, frequency_runs, read_config, worst_sweep  # noqa: E402

PERIOD = 4e-9
SAMPLES = 256
SIZE = (6, 4)
DPI = 100


class PlotError(ValueError):
    """Input that a plot needs is missing or cannot be read."""


def number_in(path, pattern, what):
    """The one number that `pattern` finds in a file, which must be there and finite."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    match = re.search(pattern, path.read_text(), flags=re.MULTILINE)
    if not match:
        raise PlotError(f"{path}: no {what}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise PlotError(f"{path}: {what} '{match.group(1)}' is not a number") from None
    if not np.isfinite(value):
        raise PlotError(f"{path}: {what} is {match.group(1)}")
    return value


def dvdd_of(folder, deck="run.sp"):
    return number_in(folder / deck, r"^\.param dvdd\s*=\s*(\S+)\s*$", ".param dvdd")


def printed(folder, name, log="post.log"):
    """A figure that the run's script printed, to hold our reading of the record to it."""
    return number_in(folder / log, rf"^{name} = (\S+)$", name)


def run_folders(spec, bench, corner):
    folders = [folder for folder in (spec / bench).glob(f"{corner}_sample_*")
               if re.fullmatch(rf"{corner}_sample_\d+", folder.name)]
    folders.sort(key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders and (spec / bench / corner).is_dir():
        folders = [spec / bench / corner]
    if not folders:
        raise PlotError(f"{spec / bench}: no run at {corner}")
    return folders


# data

def transfer_data(spec, corner):
    samples = []
    for folder in run_folders(spec, "transfer", corner):
        vin, levels = post.sweep(folder, "transfer.txt")
        codes = linearity.thermometer_codes(levels, dvdd_of(folder) / 2)
        result = linearity.from_histogram(vin, codes)
        if abs(result.worst_dnl - printed(folder, "dnl_lsb")) > 1e-4:
            raise PlotError(f"{folder}: DNL {result.worst_dnl:.6g} from the record, "
                            f"{printed(folder, 'dnl_lsb'):.6g} in post.log")
        samples.append((folder.name, result))
    return samples


def sine_data(spec, corner):
    """The sine bench's codes; it is a command bench, so signoff leaves header.spice and command.log."""
    folder = run_folders(spec, "sine", corner)[0]
    _, _, codes, cycles = post.sine_record(folder, dvdd_of(folder, "header.spice") / 2, SAMPLES, PERIOD)
    sndr_db = sndr.sndr_db(codes, cycles)
    logged = printed(folder, "sndr_db", "command.log")
    if abs(sndr_db - logged) > 0.01:
        raise PlotError(f"{folder}: SNDR {sndr_db:.4g} dB from the record, {logged:.4g} in command.log")
    return codes, cycles, sndr_db


def spectrum_dbc(codes, cycles):
    """One-sided power of each bin against the signal's, in dB, bins 1 to N/2."""
    values = np.asarray(codes, dtype=float)
    values = values - values.mean()
    count = values.size
    power = np.abs(np.fft.fft(values)) ** 2
    half = count // 2
    one_sided = power[1:half + 1].copy()
    one_sided[:half - 1] += power[count - 1:count - half:-1]
    with np.errstate(divide="ignore"):
        return 10 * np.log10(one_sided / one_sided[cycles - 1])


def impedance_data(spec, corners):
    curves = {}
    for corner in corners:
        folder = run_folders(spec, "rail_impedance", corner)[0]
        table = read_table(folder / "rail_impedance.txt", ["frequency", "impedance"])
        frequency = np.asarray(table["frequency"])
        impedance = np.asarray(table["impedance"])
        if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise PlotError(f"{folder / 'rail_impedance.txt'}: frequencies are not a rising sweep")
        if np.any(impedance <= 0):
            raise PlotError(f"{folder / 'rail_impedance.txt'}: impedance not above 0 ohm")
        curves[corner] = (frequency, impedance)
    return curves


def frequency_data(build, corners):
    """Input frequency and the worst run's SNDR at each point of the model's sweep, by corner."""
    curves = {}
    for corner, runs in frequency_runs(build, corners).items():
        sweep, _ = worst_sweep(runs)
        curves[corner] = (np.array([entry[0] for entry in sweep.values()]),
                          np.array([entry[1] for entry in sweep.values()]))
    return curves


def wake_data(spec, corners):
    """pd, vrail and the bias current of the wake bench's two power-downs, by corner."""
    records = {}
    for corner in corners:
        folder = run_folders(spec, "wake", corner)[0]
        records[corner] = {}
        for case in ("pulse", "long"):
            table = read_table(folder / f"wake_{case}.txt", ["time", "pd", "vrail", "i(vibias)"])
            time = np.asarray(table["time"])
            if time.size < 10 or np.any(np.diff(time) <= 0):
                raise PlotError(f"{folder / f'wake_{case}.txt'}: time does not rise")
            records[corner][case] = (time, np.asarray(table["pd"]), np.asarray(table["vrail"]),
                                     np.asarray(table["i(vibias)"]))
    return records


def limit(rows, name, side):
    row = next((row for row in rows if row.name == name), None)
    value = getattr(row, side) if row else None
    if value is None:
        raise PlotError(f"the configuration has no {side} for row {name}")
    return value


# plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def plot_transfer(pyplot, samples, dnl_limit, path):
    figure, (left, right) = pyplot.subplots(1, 2, figsize=SIZE)
    for name, result in samples:
        edges = result.transitions
        span = edges[-1] - edges[0]
        vin = np.concatenate([[edges[0] - 0.08 * span], np.repeat(edges, 2), [edges[-1] + 0.08 * span]])
        codes = np.concatenate([[0], np.repeat(np.arange(edges.size + 1), 2)[1:-1], [edges.size]])
        left.plot(vin, codes, linewidth=0.8)
        right.plot(np.arange(1, result.dnl.size + 1), result.dnl, marker="o", markersize=2.5, linewidth=0.6)
    left.set_xlabel("vin (V)")
    left.set_ylabel("code")
    left.set_title("Transfer", fontsize=10)
    left.grid(alpha=0.3)
    for level in (-dnl_limit, dnl_limit):
        right.axhline(level, color="black", linestyle="--", linewidth=0.8)
    right.set_xlabel("code")
    right.set_ylabel("DNL (LSB)")
    right.set_title(f"DNL, {len(samples)} mismatch samples", fontsize=10)
    right.grid(alpha=0.3)
    figure.suptitle("Bank DC transfer at tt, extracted bank", fontsize=10)
    save(figure, path)
    pyplot.close(figure)


def plot_spectrum(pyplot, codes, cycles, sndr_db, path):
    power = spectrum_dbc(codes, cycles)
    frequency = np.arange(1, power.size + 1) / (SAMPLES * PERIOD) / 1e6
    floor = -80
    figure, axes = pyplot.subplots(figsize=SIZE)
    axes.vlines(frequency, floor, np.maximum(power, floor), linewidth=1.0)
    axes.set_ylim(floor, 5)
    axes.set_xlim(0, frequency[-1])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power against the signal (dB)")
    axes.set_title(f"Output spectrum at tt, {SAMPLES} samples, tone in bin {cycles}: SNDR {sndr_db:.2f} dB",
                   fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, path)
    pyplot.close(figure)


def plot_impedance(pyplot, curves, impedance_limit, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, (frequency, impedance) in curves.items():
        axes.loglog(frequency, impedance, label=corner, linewidth=1.0)
    axes.axhline(impedance_limit, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylim(top=2 * impedance_limit)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vrail impedance (ohm)")
    axes.set_title("vrail impedance, bank at mid-scale", fontsize=10)
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)
    pyplot.close(figure)


def plot_frequency(pyplot, curves, sndr_limit, path):
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, (frequency, sndr_db) in curves.items():
        axes.semilogx(frequency, sndr_db, marker="o", markersize=3, label=corner, linewidth=1.0)
    axes.axhline(sndr_limit, color="black", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("SNDR of a full-scale sine, model, worst mismatch sample", fontsize=10)
    right = axes.secondary_yaxis("right", functions=(lambda db: (db - 1.76) / 6.02, lambda bits: bits * 6.02 + 1.76))
    right.set_ylabel("ENOB (bits)")
    axes.grid(which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)
    pyplot.close(figure)


def plot_wake(pyplot, records, path):
    """The 1 us power-down whole, and the wake from the 10 ms one, each over its first 12 us."""
    figure, axes = pyplot.subplots(2, 2, figsize=SIZE, sharey="row")
    for corner, cases in records.items():
        for column, case in enumerate(("pulse", "long")):
            time, pd, vrail, bias = cases[case]
            release = time[np.nonzero(pd > pd.max() / 2)[0][-1]]
            start = 0.0 if case == "pulse" else release - 2e-6
            shown = (time >= start) & (time <= start + 12e-6)
            axes[0][column].plot((time[shown] - start) * 1e6, vrail[shown], label=corner, linewidth=1.0)
            axes[1][column].plot((time[shown] - start) * 1e6, bias[shown] * 1e6, label=corner, linewidth=1.0)
    axes[0][0].set_title("1 us of power-down", fontsize=10)
    axes[0][1].set_title("Wake after 10 ms of power-down", fontsize=10)
    axes[0][0].set_ylabel("vrail (V)")
    axes[1][0].set_ylabel("bias current (uA)")
    for row in axes:
        for cell in row:
            cell.grid(alpha=0.3)
    axes[1][0].set_xlabel("time (us)")
    axes[1][1].set_xlabel("time from 2 us before pd falls (us)")
    axes[0][0].legend(fontsize=8)
    save(figure, path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "clotiq",
                        help="signoff's output folder of the run")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "clotiq.toml")
    arguments = parser.parse_args(argv)
    spec = arguments.build / "spec"

    # read everything first, so that a bad input leaves no plot behind
    try:
        corners, rows = read_config(arguments.config)
        transfer = transfer_data(spec, "tt")
        sine = sine_data(spec, "tt")
        curves = impedance_data(spec, corners)
        sweeps = frequency_data(arguments.build, corners)
        wakes = wake_data(spec, ["tt", "ss_cold"])
        sndr_limit = limit(rows, "sndr", "minimum")
        dnl_limit = limit(rows, "dnl", "maximum")
        impedance_limit = limit(rows, "rail_impedance", "maximum")
    except (RecordError, RunError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_transfer(pyplot, transfer, dnl_limit, arguments.out / "datasheet_transfer.png")
    plot_spectrum(pyplot, *sine, arguments.out / "datasheet_spectrum.png")
    plot_impedance(pyplot, curves, impedance_limit, arguments.out / "datasheet_rail_impedance.png")
    plot_frequency(pyplot, sweeps, sndr_limit, arguments.out / "datasheet_sndr_frequency.png")
    plot_wake(pyplot, wakes, arguments.out / "datasheet_wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
