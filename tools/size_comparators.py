#!/usr/bin/env python3
"""Size the comparators' first inverters so that their trip points follow the endpoint line over the corners, and print the sizing table for tools/gen_comparators.py."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from gen_comparators import SIZES, finger_count, on_grid  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
GAIN = ROOT / "circuits" / "tiq_gain.spice"

RAIL = 1.40
SHORTEST = 0.35
NMOS_SLOPE = 5.456   # mV um, nfet_01v8_lvt
PMOS_SLOPE = 13.89   # mV um, pfet_01v8_lvt, the binned library's wide-device figure
SIGMA_TARGET = 1.06  # mV, the budget at ss_cold's 11.28 mV LSB
NMOS_FLOOR = 24.0
PMOS_FLOOR = 60.0
PMOS_FLOOR_LOW = 37.0  # comparators 01 to 04
COUNT = 15

# process and temperature of each corner, on the regulated rail
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 85), "sf_hot": ("sf", 85),
           "fs_cold": ("fs", 0)}
TRACKING = {"tt_0": ("tt", 0), "tt_85": ("tt", 85)}

# Each corner's INL counts against its own goal, so ss_cold, with the
# smallest LSB and the least room for mismatch, weighs half as much again.
GOALS = {"tt": 0.15, "ss_cold": 0.10, "ff_hot": 0.15, "sf_hot": 0.15, "fs_cold": 0.15}

# stronger-device lengths tried for every comparator (um)
GRID_LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8)

# lengths tried about each choice, as fractions of it
SCALES = (0.84, 0.92, 1.0, 1.09, 1.19)


def ideal_trip(index):
    return 0.700 + (index - 8) * 0.016


@dataclass(frozen=True)
class Design:
    """One first inverter, before its strength ratio is placed.

    The stronger device (kind "n" or "p") has the length that tracking sets.
    The weaker one has a strength and an area, so its length is
    sqrt(area / strength). Where the stronger device would fall below its
    area, both strengths rise together until it reaches it.
    """
    index: int
    kind: str
    length: float
    weak_strength: float
    weak_area: float
    strong_area: float

    def devices(self, ratio):
        """(W, L) of the NMOS and the PMOS for a strength ratio (W/L)p / (W/L)n."""
        weak = self.weak_strength
        strong = weak * ratio if self.kind == "p" else weak / ratio
        boost = max(1.0, self.strong_area / (strong * self.length ** 2))
        weak, strong = weak * boost, strong * boost
        weak_length = max(SHORTEST, math.sqrt(self.weak_area / weak))
        pair = {self.kind: (strong * self.length, self.length),
                "p" if self.kind == "n" else "n": (weak * weak_length, weak_length)}
        return pair["n"], pair["p"]


def fingers(name, drain, gate, rail, model, width, length):
    """The device as drawn: the bin follows the finger's width, not the total."""
    count = finger_count(width)
    return "".join(f"{name}f{k} {drain} {gate} {rail} {rail} {model} w={on_grid(width / count):.3f} l={length:.4f}\n"
                   for k in range(count))


def first_inverter(index, nmos, pmos, offset_n=0.0, offset_p=0.0):
    (wn, ln), (wp, lp) = nmos, pmos
    name = f"{index:03d}"
    return (f"vgn{name} gn{name} vin {offset_n}\nvgp{name} gp{name} vin {offset_p}\n"
            + fingers(f"xn{name}", f"first{name}", f"gn{name}", "0", "sky130_fd_pr__nfet_01v8_lvt", wn, ln)
            + f"vsup{name} vrail rail{name} 0\n"
            + fingers(f"xp{name}", f"first{name}", f"gp{name}", f"rail{name}", "sky130_fd_pr__pfet_01v8_lvt", wp, lp)
            + f"xsecond{name} first{name} second{name} vrail 0 tiq_gain\n"
            f"xthird{name} second{name} tb{name} vrail 0 tiq_gain\n"
            f"xfourth{name} tb{name} t{name} vrail 0 tiq_gain\n")


def trips(pairs, setting=("tt", 27), offset_n=0.0, offset_p=0.0, current=False):
    """vin where each second stage sits at its own trip point, comparators alone on an ideal 1.40 V rail.

    The three gain stages are identical, so this is also where t crosses tb, and the first
    inverter's gain keeps the crossing smooth enough to interpolate between sweep points.
    Every pair in `pairs` is one comparator of the same deck, which shares vin.
    With `current`, each first inverter's mean current over the full scale at
    tt (uA) comes with its trip point.
    """
    process, temperature = setting
    low, high = (0.54, 0.86) if setting == ("tt", 27) else (0.45, 1.05)
    body = "".join(first_inverter(index, nmos, pmos, offset_n, offset_p)
                   for index, (nmos, pmos) in enumerate(pairs))
    measures = "".join(f"let d{index:03d} = v(second{index:03d}) - v(first{index:03d})\n"
                       f"meas dc trip{index:03d} when d{index:03d}=0 rise=1\n"
                       f"meas dc start{index:03d} find d{index:03d} at={low}\n"
                       f"meas dc supply{index:03d} avg i(vsup{index:03d}) from={ideal_trip(1)} to={ideal_trip(COUNT)}\n"
                       for index in range(len(pairs)))
    deck = (f"trip points\n.lib {LIBRARY} {process}\n.include {GAIN}\n.temp {temperature}\n"
            f"vrail vrail 0 {RAIL}\nvin vin 0 0.7\n" + body +
            f".control\nset num_threads=1\ndc vin {low} {high} 0.0005\n" + measures + ".endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trip.sp"
        path.write_text(deck)
        log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=1800).stdout
    found = []
    for index, (nmos, pmos) in enumerate(pairs):
        match = re.search(rf"^trip{index:03d}\s+=\s+([-+\d.eE]+)", log, re.M)
        start = re.search(rf"^start{index:03d}\s+=\s+([-+\d.eE]+)", log, re.M)
        if match:
            found.append(float(match[1]))
        elif start:
            # no crossing in the sweep: the trip point lies beyond the end that the sign shows
            found.append(low if float(start[1]) > 0 else high)
        else:
            raise RuntimeError(f"no trip point for {nmos} {pmos} at {process}, {temperature} C")
        if current:
            match = re.search(rf"^supply{index:03d}\s+=\s+([-+\d.eE]+)", log, re.M)
            if not match:
                raise RuntimeError(f"no current for {nmos} {pmos}")
            found[-1] = (found[-1], 1e6 * float(match[1]))
    return found


class Simulator:
    """Splits a list of comparators over the pool and joins the trip points.

    Loading the kit's library costs about 4 s a deck against 0.3 s a
    comparator, so a deck gets at least 20 comparators.
    """

    def __init__(self, pool, jobs):
        self.pool, self.jobs = pool, jobs

    def run(self, pairs, setting=("tt", 27), offset_n=0.0, offset_p=0.0):
        size = max(20, math.ceil(len(pairs) / self.jobs))
        parts = [pairs[k:k + size] for k in range(0, len(pairs), size)]
        jobs = [self.pool.submit(trips, part, setting, offset_n, offset_p) for part in parts]
        return [trip for job in jobs for trip in job.result()]

    def currents(self, pairs):
        size = max(20, math.ceil(len(pairs) / self.jobs))
        jobs = [self.pool.submit(trips, pairs[k:k + size], current=True) for k in range(0, len(pairs), size)]
        return [trip[1] for job in jobs for trip in job.result()]

    def settings(self, pairs, settings):
        """Trip points of every comparator at every setting, as found[name][k]."""
        if len(pairs) > 20:
            return {name: self.run(pairs, setting) for name, setting in settings.items()}
        jobs = {name: self.pool.submit(trips, pairs, setting) for name, setting in settings.items()}
        return {name: job.result() for name, job in jobs.items()}


def place(simulator, designs, targets, guesses=None):
    """Strength ratio of every design that puts its trip point on its target at tt.

    The trip point moves monotonically with the log of the ratio. Without
    guesses, four bisection steps from 0.1 to 100 find a bracket; with them,
    the bracket is 25% either side of each guess, widened twice where it
    misses. Six Illinois steps follow inside the bracket.
    """
    count = len(designs)
    targets = np.asarray(targets)

    def error(points):
        found = simulator.run([design.devices(math.exp(x)) for design, x in zip(designs, points)])
        return np.asarray(found) - targets

    if guesses is None:
        low, high = np.full(count, math.log(0.1)), np.full(count, math.log(100.0))
        for _ in range(4):
            middle = 0.5 * (low + high)
            below = error(middle) < 0
            low, high = np.where(below, middle, low), np.where(below, high, middle)
        error_low, error_high = error(low), error(high)
    else:
        step = math.log(1.25)
        low, high = np.log(guesses) - step, np.log(guesses) + step
        error_low, error_high = error(low), error(high)
        for _ in range(2):
            up, down = error_high < 0, error_low > 0
            width = high - low
            low, error_low = np.where(up, high, low), np.where(up, error_high, error_low)
            high, error_high = np.where(down, low, high), np.where(down, error_low, error_high)
            moved = up | down
            points = np.where(up, high + 2 * width, np.where(down, low - 2 * width, high))
            if moved.any():
                found = error(points)
                high, error_high = np.where(up, points, high), np.where(up, found, error_high)
                low, error_low = np.where(down, points, low), np.where(down, found, error_low)

    last = np.zeros(count, dtype=int)
    for _ in range(6):
        span = np.where(error_high - error_low > 1e-9, error_high - error_low, 1e-9)
        point = np.clip(low - error_low * (high - low) / span, low, high)
        found = error(point)
        below = found < 0
        error_high = np.where(below & (last == 1), 0.5 * error_high, error_high)
        error_low = np.where(~below & (last == -1), 0.5 * error_low, error_low)
        low, error_low = np.where(below, point, low), np.where(below, found, error_low)
        high, error_high = np.where(below, high, point), np.where(below, error_high, found)
        last = np.where(below, 1, -1)

    best = np.where(np.abs(error_low) < np.abs(error_high), low, high)
    return [math.exp(x) for x in best]


def weights(simulator, pairs):
    """dVtrip/dVtn and dVtrip/d|Vtp|: a 2 mV gate offset stands in for the threshold shift."""
    step = 2e-3
    base = simulator.run(pairs)
    shifted_n = simulator.run(pairs, offset_n=step)
    shifted_p = simulator.run(pairs, offset_p=-step)
    return [((b - n) / step, (p - b) / step, b) for b, n, p in zip(base, shifted_n, shifted_p)]


def parts(nmos, pmos, weight_n, weight_p):
    return (weight_n * NMOS_SLOPE / math.sqrt(nmos[0] * nmos[1]),
            weight_p * PMOS_SLOPE / math.sqrt(pmos[0] * pmos[1]))


def grown(design, nmos, pmos, weight_n, weight_p):
    """The design with enough area for the hand sigma, or itself when it already meets it.

    The weaker device grows in area at its own strength, which costs no current.
    Only where the stronger device alone would take 95% of the budget does it
    grow too, at its fixed length, so that both strengths rise.
    """
    part = dict(zip("np", parts(nmos, pmos, weight_n, weight_p)))
    if math.hypot(*part.values()) <= SIGMA_TARGET:
        return design
    weak = "p" if design.kind == "n" else "n"
    weight = {"n": weight_n, "p": weight_p}
    slope = {"n": NMOS_SLOPE, "p": PMOS_SLOPE}
    target = SIGMA_TARGET / 1.005
    strong_area = design.strong_area
    if part[design.kind] > 0.95 * target:
        strong_area = (weight[design.kind] * slope[design.kind] / (0.9 * target)) ** 2
        part[design.kind] = 0.9 * target
    area = (weight[weak] * slope[weak]) ** 2 / (target ** 2 - part[design.kind] ** 2)
    return replace(design, weak_area=max(design.weak_area, area), strong_area=max(design.strong_area, strong_area))


def build(simulator, designs, targets, guesses, rounds=2):
    """Placed designs, grown until every hand sigma is met: rows of (nmos, pmos, weight_n, weight_p, trip, sigma)."""
    for _ in range(rounds):
        ratios = place(simulator, designs, targets, guesses)
        guesses = ratios
        pairs = [design.devices(ratio) for design, ratio in zip(designs, ratios)]
        rows = []
        for (nmos, pmos), (weight_n, weight_p, placed) in zip(pairs, weights(simulator, pairs)):
            rows.append((nmos, pmos, weight_n, weight_p, placed, math.hypot(*parts(nmos, pmos, weight_n, weight_p))))
        if all(row[5] <= SIGMA_TARGET for row in rows):
            break
        designs = [grown(design, *row[:4]) for design, row in zip(designs, rows)]
    return designs, rows, ratios


def inl(levels):
    """INL of each transition against the line through the end ones (LSB)."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return [(level - levels[0]) / lsb - k for k, level in enumerate(levels)]


def worst(levels):
    errors = inl(levels)
    steps = [b - a for a, b in zip(errors, errors[1:])]
    return max(map(abs, errors)), max(map(abs, steps))


class Bank:
    """Floor areas, nominal lengths and which device is the stronger, comparator by comparator."""

    def __init__(self, arguments):
        self.arguments = arguments

    def kind(self, index):
        return "n" if index <= self.arguments.last_nmos_strong else "p"

    def floors(self, index):
        low = self.arguments.pmos_floor_low if index <= 4 else self.arguments.pmos_floor
        return self.arguments.nmos_floor, low

    def design(self, index, length):
        """The weaker device at its nominal length and floor area; comparator 15 at more current."""
        scale = math.sqrt(self.arguments.top_current) if index == COUNT else 1.0
        nominal = {"n": self.arguments.nmos_length / scale, "p": self.arguments.pmos_length / scale}
        floor = dict(zip("np", self.floors(index)))
        kind = self.kind(index)
        weak = "p" if kind == "n" else "n"
        return Design(index, kind, length, floor[weak] / nominal[weak] ** 2, floor[weak], floor[kind])


@dataclass
class Tracks:
    """Trip points of each comparator against its stronger device's length, all placed at their tt targets."""
    lengths: np.ndarray      # grid, um
    found: dict              # setting name to array [comparator, length]
    ratios: np.ndarray       # [comparator, length]
    targets: np.ndarray

    def at(self, name, index, lengths):
        row = self.found[name][index - 1]
        return np.interp(np.log(lengths), np.log(self.lengths), row)

    def ratio(self, index, length):
        return math.exp(np.interp(math.log(length), np.log(self.lengths), np.log(self.ratios[index - 1])))

    def local_slope(self, name, index, lengths):
        """d trip at a setting / d trip at tt, from the neighbours at the same lengths."""
        below, above = max(1, index - 1), min(COUNT, index + 1)
        span = self.targets[above - 1] - self.targets[below - 1]
        return (self.at(name, above, lengths) - self.at(name, below, lengths)) / span

    def save(self, path):
        path.write_text(json.dumps({"lengths": self.lengths.tolist(), "ratios": self.ratios.tolist(),
                                    "targets": self.targets.tolist(),
                                    "found": {name: value.tolist() for name, value in self.found.items()}}))

    @classmethod
    def load(cls, path):
        data = json.loads(path.read_text())
        return cls(np.asarray(data["lengths"]), {name: np.asarray(value) for name, value in data["found"].items()},
                   np.asarray(data["ratios"]), np.asarray(data["targets"]))


def characterise(simulator, bank):
    """Every comparator at every grid length, placed at its ideal tt trip point, then at every corner."""
    lengths = np.asarray(GRID_LENGTHS)
    targets = np.array([ideal_trip(index) for index in range(1, COUNT + 1)])
    designs = [bank.design(index, length) for index in range(1, COUNT + 1) for length in lengths]
    ratios = place(simulator, designs, [targets[design.index - 1] for design in designs])
    pairs = [design.devices(ratio) for design, ratio in zip(designs, ratios)]
    shape = (COUNT, len(lengths))
    found = {name: np.asarray(values).reshape(shape) for name, values in simulator.settings(pairs, CORNERS).items()}
    return Tracks(lengths, found, np.asarray(ratios).reshape(shape), targets)


def pick(index, lengths, levels, slopes, lines, useful, aim):
    """Which of an inner comparator's lengths, and what shift of its tt target (V).

    Its INLs count against their goals, and of the lengths whose worst comes
    within `aim` of the goals the longest useful one is taken: past the
    length where the stronger device reaches its floor area at the weaker
    one's nominal strength, a longer one only adds area. Where none comes
    within `aim`, the least worst wins.
    """
    shifts = np.linspace(-0.012, 0.012, 241)
    score = np.zeros((len(lengths), shifts.size))
    for name, goal in GOALS.items():
        low, lsb = lines[name]
        level = levels[name][:, None] + slopes[name][:, None] * shifts[None, :]
        score = np.maximum(score, np.abs((level - low) / lsb - (index - 1)) / goal)
    best = score.min(axis=1)
    if (best <= aim).any():
        row = np.lexsort((best, -np.where(best <= aim, useful, -1.0)))[0]
    else:
        row = int(np.argmin(best))
    return row, shifts[np.argmin(score[row])]


def useful_lengths(design, lengths, ratios):
    strength = design.weak_strength * (ratios if design.kind == "p" else 1 / ratios)
    return np.minimum(lengths, np.sqrt(design.strong_area / strength))


def choose(tracks, bank, ends, aim):
    """Stronger-device length and tt target shift of every comparator, from the grid.

    The end comparators keep their ideal places at the lengths given, and set
    each corner's line. An inner comparator moves the worst of its own INLs
    only, so each is chosen alone on a fine grid of lengths.
    """
    lines = {}
    for name in GOALS:
        low = tracks.at(name, 1, np.array([ends[0]]))[0]
        high = tracks.at(name, COUNT, np.array([ends[1]]))[0]
        lines[name] = (low, (high - low) / (COUNT - 1))

    fine = np.exp(np.linspace(math.log(tracks.lengths[0]), math.log(tracks.lengths[-1]), 160))
    choices = [(ends[0], 0.0)]
    for index in range(2, COUNT):
        levels = {name: tracks.at(name, index, fine) for name in GOALS}
        slopes = {name: tracks.local_slope(name, index, fine) for name in GOALS}
        ratios = np.array([tracks.ratio(index, length) for length in fine])
        useful = useful_lengths(bank.design(index, 1.0), fine, ratios)
        row, shift = pick(index, fine, levels, slopes, lines, useful, aim)
        choices.append((fine[row], shift))
    choices.append((ends[1], 0.0))
    return choices


def refine(simulator, members, guesses, aim):
    """Each inner comparator at a few lengths about its own, each simulated in full, the best taken.

    The grid's interpolation misses where the kit's length and width bins
    change, so the second choice is made on exact runs of every variant, with
    its areas as grown. Returns the designs and their tt targets.
    """
    variants = [[replace(design, length=max(SHORTEST, design.length * scale)) if 1 < design.index < COUNT
                 else design for scale in SCALES] for member in members for design in member]
    flat = [variant for group in variants for variant in group]
    targets = [ideal_trip(variant.index) for variant in flat]
    ratios = place(simulator, flat, targets, [ratio for ratio in guesses for _ in SCALES])
    pairs = [variant.devices(ratio) for variant, ratio in zip(flat, ratios)]
    found = simulator.settings(pairs, CORNERS)
    shape = (len(members), COUNT, len(SCALES))
    found = {name: np.asarray(values).reshape(shape) for name, values in found.items()}
    ratios = np.asarray(ratios).reshape(shape)

    chosen = []
    middle = SCALES.index(1.0)
    for number, member in enumerate(members):
        mine = {name: values[number] for name, values in found.items()}
        lines = {}
        for name in GOALS:
            low, high = mine[name][0, middle], mine[name][-1, middle]
            lines[name] = (low, (high - low) / (COUNT - 1))
        designs, targets = [member[0]], [ideal_trip(1)]
        for index in range(2, COUNT):
            group = variants[number * COUNT + index - 1]
            lengths = np.array([variant.length for variant in group])
            levels = {name: mine[name][index - 1] for name in GOALS}
            span = ideal_trip(index + 1) - ideal_trip(index - 1)
            slopes = {name: (mine[name][index, middle] - mine[name][index - 2, middle]) / span
                      * np.ones(len(SCALES)) for name in GOALS}
            useful = useful_lengths(group[middle], lengths, ratios[number, index - 1])
            row, shift = pick(index, lengths, levels, slopes, lines, useful, aim)
            designs.append(group[row])
            targets.append(ideal_trip(index) + shift)
        designs.append(member[-1])
        targets.append(ideal_trip(COUNT))
        chosen.append((designs, targets))
    return chosen


def candidates(simulator, bank, tracks, family, refinements, aim):
    """Size every candidate: choose on the grid, build, then refine on exact runs about that choice.

    The candidates share their decks, since a deck's fixed cost is most of a small one.
    """
    choices = [choose(tracks, bank, ends, aim) for ends in family]
    targets = [ideal_trip(index) + shift for chosen in choices for index, (_, shift) in enumerate(chosen, start=1)]
    designs = [bank.design(index, length) for chosen in choices for index, (length, _) in enumerate(chosen, start=1)]
    guesses = [tracks.ratio(design.index, design.length) for design in designs]
    designs, rows, ratios = build(simulator, designs, targets, guesses)
    print("grid choice built", file=sys.stderr, flush=True)

    for number in range(refinements):
        members = [designs[k:k + COUNT] for k in range(0, len(designs), COUNT)]
        chosen = refine(simulator, members, ratios, aim)
        designs = [design for member, _ in chosen for design in member]
        targets = [target for _, member in chosen for target in member]
        designs, rows, ratios = build(simulator, designs, targets, ratios)
        print(f"refinement {number + 1} of {refinements} built", file=sys.stderr, flush=True)

    pairs = [row[:2] for row in rows]
    found = simulator.settings(pairs, {**CORNERS, **TRACKING})
    currents = simulator.currents(pairs)
    results = []
    for member in range(len(family)):
        part = slice(member * COUNT, (member + 1) * COUNT)
        results.append((rows[part], {name: values[part] for name, values in found.items()}, currents[part]))
    return results


def judge(found):
    """Comparators-alone figures: tracking at tt over temperature first, then the corners."""
    lines = []
    for name in ("tt_0", "tt", "tt_85", "ss_cold", "ff_hot", "sf_hot", "fs_cold"):
        if name in found:
            shown = "tt, 27 C" if name == "tt" else name.replace("tt_", "tt, ") + (" C" if name.startswith("tt_") else "")
            levels = found[name]
            inl_lsb, dnl_lsb = worst(levels)
            lsb = 1000 * (levels[-1] - levels[0]) / (COUNT - 1)
            lines.append(f"# {shown}: INL {inl_lsb:.3f}, DNL {dnl_lsb:.3f} LSB, LSB {lsb:.2f} mV")
    move = [1000 * (b - a) for a, b in zip(found["tt"], found["tt_85"])]
    line = [move[0] + (move[-1] - move[0]) * k / (COUNT - 1) for k in range(COUNT)]
    lines.append("# 27 to 85 C at tt, beyond the line (mV): "
                 + " ".join(f"{m - l:+.1f}" for m, l in zip(move, line)))
    return lines


def table(rows, currents):
    grid = lambda microns: round(microns / 0.005) * 0.005
    lines = []
    for index, (row, current) in enumerate(zip(rows, currents), start=1):
        (wn, ln), (wp, lp), weight_n, weight_p, placed, sigma = row
        lines.append(f"    ({index}, {grid(wn):.3f}, {grid(ln):.3f}, {grid(wp):.3f}, {grid(lp):.3f}, "
                     f"{weight_n:.3f}, {weight_p:.3f}),  # trip {placed:.4f} V, sigma {sigma:.3f} mV, {current:.1f} uA")
    lines.append(f"# first inverters at tt, mean over the full scale: {sum(currents):.0f} uA")
    return lines


def ends_pair(text):
    nmos, pmos = (float(part) for part in text.split(","))
    if min(nmos, pmos) < SHORTEST:
        raise argparse.ArgumentTypeError(f"lengths below {SHORTEST} um")
    return nmos, pmos


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ends", type=ends_pair, nargs="+", default=[(1.4, 0.9)],
                        help="stronger-device lengths of comparators 01 (NMOS) and 15 (PMOS), um, as N,P; "
                             "one candidate each")
    parser.add_argument("--aim", type=float, default=0.9,
                        help="worst INL against its goal below which longer stronger devices are preferred")
    parser.add_argument("--judge", action="store_true",
                        help="simulate the table in tools/gen_comparators.py and size nothing")
    parser.add_argument("--nmos-length", type=float, default=2.5, help="nominal length of a weaker NMOS")
    parser.add_argument("--pmos-length", type=float, default=1.6, help="nominal length of a weaker PMOS")
    parser.add_argument("--nmos-floor", type=float, default=NMOS_FLOOR, help="NMOS area, um2")
    parser.add_argument("--pmos-floor", type=float, default=PMOS_FLOOR, help="PMOS area, um2")
    parser.add_argument("--pmos-floor-low", type=float, default=PMOS_FLOOR_LOW,
                        help="PMOS area of comparators 01 to 04, at least their floor")
    parser.add_argument("--last-nmos-strong", type=int, default=8,
                        help="comparators up to this one place their trip points with the NMOS")
    parser.add_argument("--top-current", type=float, default=2.0,
                        help="comparator 15's current against the bank's nominal lengths")
    parser.add_argument("--refinements", type=int, default=1,
                        help="choices made again on exact runs of each length about the last")
    parser.add_argument("--tracks", type=Path,
                        help="grid of trip points against length, read if it exists, else simulated and written")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    with ThreadPoolExecutor(arguments.jobs) as pool:
        simulator = Simulator(pool, arguments.jobs)
        if arguments.judge:
            pairs = [((row[1], row[2]), (row[3], row[4])) for row in SIZES]
            print("\n".join(judge(simulator.settings(pairs, {**CORNERS, **TRACKING}))))
            currents = simulator.currents(pairs)
            print(f"# first inverters at tt, mean over the full scale: {sum(currents):.0f} uA ("
                  + " ".join(f"{current:.1f}" for current in currents) + ")")
            return

        bank = Bank(arguments)
        if arguments.tracks and arguments.tracks.exists():
            tracks = Tracks.load(arguments.tracks)
        else:
            tracks = characterise(simulator, bank)
            if arguments.tracks:
                tracks.save(arguments.tracks)
        print("grid simulated", file=sys.stderr, flush=True)
        family = candidates(simulator, bank, tracks, arguments.ends, arguments.refinements, arguments.aim)
        for ends, (rows, found, currents) in zip(arguments.ends, family):
            print(f"# candidate: comparator 01's NMOS {ends[0]:.3f} um, comparator 15's PMOS {ends[1]:.3f} um")
            print("\n".join(table(rows, currents)))
            print("\n".join(judge(found)))


if __name__ == "__main__":
    main()
