#!/usr/bin/env python3
"""The specification rows of a signoff run at every corner, as a Markdown table for the datasheet."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CENTRE_V = 0.700

LOGIC_SOURCES = {
    "encoder_bench": "RTL, Icarus",
    "encoder_reset": "RTL, Icarus",
    "encoder_flow": "routed design, OpenROAD",
}
MODEL_BENCHES = {
    "model": "model, from block runs of the extracted core, decap schematic",
    "agreement": "model against the whole converter, extracted core, decap schematic",
}
# figures of a converter bench that compare the model with it
MODEL_FIGURES = {
    "sine.sndr_gap_db": "model against the whole converter, extracted core, decap schematic",
}
CONVERTER_SOURCE = "extracted bank, rest schematic"
# The drawn blocks other than the LDO's core; the decap is always simulated from its netlist.
DRAWN = {"tiq_bank", "level_shifter_row", "pd_shifter", "bias"}


class RunError(ValueError):
    """A run folder, file or line that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {number(self.minimum)}")
        if self.maximum is not None:
            parts.append(f"at most {number(self.maximum)}")
        return " and ".join(parts)

    def margin(self, value):
        """Distance inside the limit, negative when the value misses it."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


def read_config(path):
    """Corners and specification rows, the included file's first."""
    path = Path(path)
    parts = [load_toml(path)]
    include = parts[0].get("include")
    if include:
        candidates = [path.parent / include, ROOT / include]
        found = next((candidate for candidate in candidates if candidate.is_file()), None)
        if found is None:
            raise RunError(f"{path}: included file {include} not found")
        parts.insert(0, load_toml(found))

    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if not corners:
        raise RunError(f"{path}: no corners")
    rows = []
    for part in parts:
        for spec in part.get("spec", []):
            try:
                rows.append(Row(name=spec["name"], about=spec["about"], figure=spec["figure"], unit=spec["unit"],
                                minimum=spec.get("min"), maximum=spec.get("max"),
                                corners=spec.get("corners", corners), stretch=spec.get("stretch", False)))
            except KeyError as error:
                raise RunError(f"{path}: spec row {spec.get('name', '?')} has no {error}") from None
    return corners, rows


# run files

def read_values(path, rows, corners):
    """Figures by row and corner, each a list of (sample, value) with sample None outside mismatch runs."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    by_name = {row.name: row for row in rows}
    values = {row.name: {} for row in rows}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: header is not row,where,value,unit,netlist")

    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise RunError(f"{path}:{line_number}: {len(fields)} fields, 5 expected")
        name, where, text, unit, _ = fields
        if name not in by_name:
            raise RunError(f"{path}:{line_number}: row {name} is not in the configuration")
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match or match.group(1) not in corners:
            raise RunError(f"{path}:{line_number}: '{where}' is not a corner or a corner's sample")
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{line_number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{line_number}: {text} for row {name}")
        if unit != by_name[name].unit:
            raise RunError(f"{path}:{line_number}: unit {unit}, row {name} is in {by_name[name].unit}")
        corner = match.group(1)
        if corner not in by_name[name].corners:
            raise RunError(f"{path}:{line_number}: row {name} does not cover {corner}")
        sample = int(match.group(2)) if match.group(2) else None
        entries = values[name].setdefault(corner, [])
        if any(entry[0] == sample for entry in entries):
            raise RunError(f"{path}:{line_number}: {name} at {where} given twice")
        entries.append((sample, value))
    return values


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_summary(path):
    """The Limit, Worst and Status of every row in signoff's table, by the row's text."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    columns = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if not lines or split_cells(lines[0]) != columns:
        raise RunError(f"{path}: header is not {' | '.join(columns)}")

    summary = {}
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(columns):
            raise RunError(f"{path}:{line_number}: not a row of {len(columns)} cells")
        entry = dict(zip(columns, cells))
        summary[entry["Row"]] = entry
    return summary


def parse_limit(text):
    """The row's bounds from signoff's Limit cell: 'at least A', 'at most B', or both joined by ', ' or ' and '."""
    limits = {}
    for part in re.split(r",\s*|\s+and\s+", text):
        match = re.fullmatch(r"at (least|most) (\S+)", part.strip())
        if not match:
            raise RunError(f"limit '{text}' is not read")
        limits["min" if match.group(1) == "least" else "max"] = float(match.group(2))
    return limits.get("min"), limits.get("max")


def source(row, spec_folder, values):
    """What the row's runs simulated, from the cells that signoff wrote into each run folder."""
    if row.bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[row.bench]
    if row.bench in MODEL_BENCHES:
        return MODEL_BENCHES[row.bench]
    if row.figure in MODEL_FIGURES:
        return MODEL_FIGURES[row.figure]
    folders = sorted(path for path in (Path(spec_folder) / row.bench).glob("*") if path.is_dir())
    if not folders:
        if values:
            raise RunError(f"row {row.name} has figures but {Path(spec_folder) / row.bench} holds no run")
        return "not run"

    labels = set()
    for folder in folders:
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise RunError(f"{cells}: no such file")
        headings = re.findall(r"^\* (\w+)(, extracted)?", cells.read_text(), flags=re.MULTILINE)
        extracted = sorted(name for name, mark in headings if mark)
        if extracted == ["tiq_bank"]:
            labels.add(CONVERTER_SOURCE)
        elif "tiq_bank" in extracted and set(extracted) <= DRAWN | {"ldo_open"}:
            labels.add("extracted core, decap schematic" if "ldo_open" in extracted else "extracted core, LDO schematic")
        elif not extracted:
            labels.add("schematic")
        else:
            labels.add("extracted " + ", ".join(extracted) + ", rest schematic")
    if len(labels) != 1:
        raise RunError(f"{row.bench}: runs differ in what they simulate ({sorted(labels)})")
    return labels.pop()


# the table

def worst(row, entries):
    return min(entries, key=lambda entry: row.margin(entry[1]))


def cell_text(row, entries):
    sample, value = worst(row, entries)
    text = number(value)
    if sample is not None:
        text += f" (sample {sample})"
    if row.margin(value) < 0:
        text += ", unmet"
    return text


def row_status(row, values):
    found = [values[corner] for corner in row.corners if corner in values]
    missing = [corner for corner in row.corners if corner not in values]
    if any(row.margin(value) < 0 for entries in found for _, value in entries):
        status = "unmet"
    elif missing:
        status = "not run" if not found else "not run at " + ", ".join(missing)
    else:
        status = "met"
    return status + (" (stretch)" if row.stretch else "")


def check_against_summary(row, values, summary):
    """signoff's own table must agree with the values, or the two files are from different runs."""
    entry = summary.get(row.about)
    entries = [entry_ for corner in row.corners for entry_ in values.get(corner, [])]
    if entry is None:
        if entries:
            raise RunError(f"row {row.name} ('{row.about}') has figures but is not in signoff's table")
        return
    if parse_limit(entry["Limit"]) != (row.minimum, row.maximum):
        raise RunError(f"row {row.name}: signoff's table gives the limit '{entry['Limit']}', "
                       f"the configuration '{row.limit_text()}'")
    if not entries:
        if entry["Worst"]:
            raise RunError(f"row {row.name}: signoff's table has {entry['Worst']}, values.csv has nothing")
        return
    value = worst(row, entries)[1]
    try:
        printed = float(entry["Worst"])
    except ValueError:
        raise RunError(f"row {row.name}: signoff's table gives '{entry['Worst']}' as its worst") from None
    if not math.isclose(printed, value, rel_tol=1e-3, abs_tol=1e-9):
        raise RunError(f"row {row.name}: worst {value:.6g} in values.csv, {printed:.6g} in signoff's table")


def table(build, config, run):
    corners, rows = read_config(config)
    spec = Path(build) / "spec"
    values = read_values(spec / "values.csv", rows, corners)
    summary = read_summary(spec / "table.md")

    lines = [
        f"Generated by tools/datasheet_table.py from spec/values.csv and spec/table.md of {run}. "
        "Do not edit by hand.",
        "",
        "# clotiq specification rows by corner",
        "",
        "Each cell holds the row's figure at that corner. Where a row has mismatch samples the cell holds the "
        "worst of them and names it. A blank cell is a corner that the row does not cover, and \"not run\" "
        "marks a corner that the row covers but the run lacks.",
        "",
        "| Row | Limit | Unit | " + " | ".join(corners) + " | Status | From |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for row in rows:
        check_against_summary(row, values[row.name], summary)
        cells = []
        for corner in corners:
            if corner not in row.corners:
                cells.append("")
            elif corner in values[row.name]:
                cells.append(cell_text(row, values[row.name][corner]))
            else:
                cells.append("not run")
        about = row.about.replace("|", "\\|")
        lines.append(f"| {about} | {row.limit_text()} | {row.unit} | " + " | ".join(cells)
                     + f" | {row_status(row, values[row.name])} | {source(row, spec, values[row.name])} |")

    logic = [row for row in rows if row.bench in LOGIC_SOURCES]
    if logic:
        note = ("The encoder's rows are logic that no process corner bears on, so signoff files them under "
                f"{logic[0].corners[0]}.")
        if any(row.bench == "encoder_flow" for row in logic):
            note += " The routed encoder's slack is the worse of the flow's slow and fast Liberty corners."
        lines += ["", note]
    return "\n".join(lines) + "\n"


# input range and offset

def post_figures(path, strict=True):
    """The 'name = number' lines of a log; with strict, every line must be one."""
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    figures = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            if not strict:
                continue
            raise RunError(f"{path}:{line_number}: '{line}' is not 'name = number'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}:{line_number}: '{match.group(2)}' is not a number") from None
    return figures


def input_range(build, corners):
    """First and last transition and LSB of every transfer run, by corner."""
    runs = {}
    transfer = Path(build) / "spec" / "transfer"
    for corner in corners:
        folders = sorted(transfer.glob(f"{corner}_sample_*")) or sorted(transfer.glob(corner))
        folders = [folder for folder in folders if re.fullmatch(rf"{corner}(_sample_\d+)?", folder.name)]
        if not folders:
            raise RunError(f"{transfer}: no transfer run at {corner}")
        runs[corner] = []
        for folder in folders:
            figures = post_figures(folder / "post.log")
            missing = [name for name in ("first_transition_v", "last_transition_v", "lsb_mv") if name not in figures]
            if missing:
                raise RunError(f"{folder / 'post.log'}: no {', '.join(missing)}")
            runs[corner].append((figures["first_transition_v"], figures["last_transition_v"],
                                 figures["lsb_mv"] / 1e3))
    return runs


def range_table(build, config):
    corners, _ = read_config(config)
    runs = input_range(build, corners)
    lines = [
        "| Corner | Samples | First transition | Last transition | LSB | Input range | Offset | "
        "Offset, least to greatest sample |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        first = sum(run[0] for run in runs[corner]) / len(runs[corner])
        last = sum(run[1] for run in runs[corner]) / len(runs[corner])
        lsb = sum(run[2] for run in runs[corner]) / len(runs[corner])
        offsets = [((run[0] + run[1]) / 2 - CENTRE_V) * 1e3 for run in runs[corner]]
        offset = ((first + last) / 2 - CENTRE_V) * 1e3
        lines.append(f"| {corner} | {len(runs[corner])} | {first:.4f} V | {last:.4f} V | {lsb * 1e3:.2f} mV | "
                     f"{first - lsb / 2:.4f} to {last + lsb / 2:.4f} V | "
                     f"{offset:+.1f} mV ({offset / (lsb * 1e3):+.2f} LSB) | "
                     f"{min(offsets):+.1f} to {max(offsets):+.1f} mV |")
    return "\n".join(lines) + "\n"


# DNL budget from the model

TERMS = ["mismatch", "ripple", "noise", "skew", "all"]


def model_budget(build, corners):
    """Worst DNL and SNDR with each error term alone, over the model runs of each corner."""
    runs = {}
    model = Path(build) / "spec" / "model"
    for corner in corners:
        folders = [folder for folder in sorted(model.glob(f"{corner}*"))
                   if re.fullmatch(rf"{corner}(_sample_\d+)?", folder.name)]
        if not folders:
            raise RunError(f"{model}: no model run at {corner}")
        runs[corner] = []
        for folder in folders:
            figures = post_figures(folder / "command.log", strict=False)
            needed = [f"dnl_{term}_lsb" for term in TERMS] + [f"sndr_{term}_db" for term in TERMS]
            missing = [name for name in needed if name not in figures]
            if missing:
                raise RunError(f"{folder / 'command.log'}: no {', '.join(missing)}")
            runs[corner].append(figures)
    return runs


def budget_table(build, config):
    corners, _ = read_config(config)
    runs = model_budget(build, corners)
    head = " | ".join(f"DNL {term}" for term in TERMS) + " | " + " | ".join(f"SNDR {term}" for term in TERMS)
    lines = [f"| Corner | Samples | {head} |", "|---" * (2 + 2 * len(TERMS)) + "|"]
    for corner in corners:
        dnl = [max(run[f"dnl_{term}_lsb"] for run in runs[corner]) for term in TERMS]
        sndr = [min(run[f"sndr_{term}_db"] for run in runs[corner]) for term in TERMS]
        lines.append(f"| {corner} | {len(runs[corner])} | " + " | ".join(f"{value:.3f}" for value in dnl)
                     + " | " + " | ".join(f"{value:.2f} dB" for value in sndr) + " |")
    return "\n".join(lines) + "\n"


# SNDR against input frequency from the model

def frequency_runs(build, corners):
    """Input frequency, SNDR and ENOB at each point of the model's sweep, and the ERB, for each model run."""
    runs = {}
    model = Path(build) / "spec" / "model"
    for corner in corners:
        folders = [folder for folder in sorted(model.glob(f"{corner}*"))
                   if re.fullmatch(rf"{corner}(_sample_\d+)?", folder.name)]
        if not folders:
            raise RunError(f"{model}: no model run at {corner}")
        runs[corner] = []
        for folder in folders:
            figures = post_figures(folder / "command.log", strict=False)
            points = sorted(name[len("sndr_"):-len("_db")] for name in figures
                            if re.fullmatch(r"sndr_f\d{3}mhz_db", name))
            if not points:
                raise RunError(f"{folder / 'command.log'}: no sndr_fNNNmhz_db figures")
            sweep = {}
            for point in points:
                needed = [f"input_{point}_mhz", f"sndr_{point}_db", f"enob_{point}_bits"]
                missing = [name for name in needed if name not in figures]
                if missing:
                    raise RunError(f"{folder / 'command.log'}: no {', '.join(missing)}")
                sweep[point] = tuple(figures[name] for name in needed)
            if ("erb_mhz" in figures) == ("erb_above_mhz" in figures):
                raise RunError(f"{folder / 'command.log'}: not exactly one of erb_mhz and erb_above_mhz")
            erb = (figures["erb_mhz"], False) if "erb_mhz" in figures else (figures["erb_above_mhz"], True)
            runs[corner].append((sweep, erb))
        if len({tuple(sweep) for sweep, _ in runs[corner]}) != 1:
            raise RunError(f"{model}: the model runs at {corner} differ in their frequency points")
    if len({tuple(runs[corner][0][0]) for corner in corners}) != 1:
        raise RunError(f"{model}: the corners differ in their frequency points")
    return runs


def worst_sweep(runs):
    """Each point's input frequency with the least SNDR and ENOB of the runs, and the least ERB."""
    points = list(runs[0][0])
    sweep = {point: (runs[0][0][point][0], min(run[0][point][1] for run in runs),
                     min(run[0][point][2] for run in runs)) for point in points}
    erb = min((run[1] for run in runs), key=lambda entry: (entry[1], entry[0]))
    return sweep, erb


def frequency_table(build, config):
    corners, _ = read_config(config)
    runs = frequency_runs(build, corners)
    points = list(runs[corners[0]][0][0])
    inputs = [runs[corners[0]][0][0][point][0] for point in points]
    head = " | ".join(f"{value:.1f} MHz" for value in inputs)
    lines = [f"| Corner | Runs | {head} | ERB |", "|---" * (3 + len(points)) + "|"]
    for corner in corners:
        sweep, (erb, above) = worst_sweep(runs[corner])
        cells = [f"{sweep[point][1]:.2f} dB, {sweep[point][2]:.2f} b" for point in points]
        erb_text = f"above {erb:.0f} MHz" if above else f"{erb:.0f} MHz"
        lines.append(f"| {corner} | {len(runs[corner])} | " + " | ".join(cells) + f" | {erb_text} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "clotiq",
                        help="signoff's output folder of the run")
    parser.add_argument("out", nargs="?", type=Path, default=ROOT / "doc" / "datasheet_table.md")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "clotiq.toml")
    parser.add_argument("--run", help="words naming the run in the file's first line; the build folder by default")
    parser.add_argument("--range", action="store_true",
                        help="print the input range and offset by corner from the transfer runs, and write nothing")
    parser.add_argument("--budget", action="store_true",
                        help="print the model's DNL and SNDR with each error term alone, by corner, and write nothing")
    parser.add_argument("--frequency", action="store_true",
                        help="print the model's SNDR and ENOB against input frequency, by corner, and write nothing")
    arguments = parser.parse_args(argv)

    try:
        if arguments.frequency:
            print(frequency_table(arguments.build, arguments.config), end="")
            return 0
        if arguments.budget:
            print(budget_table(arguments.build, arguments.config), end="")
            return 0
        if arguments.range:
            print(range_table(arguments.build, arguments.config), end="")
            return 0
        text = table(arguments.build, arguments.config, arguments.run or f"the signoff run in {arguments.build}")
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"{arguments.out}: {text.count(chr(10))} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
