#!/usr/bin/env python3
"""Size the comparators' first inverters against their trip points at the five corners and print the sizing table for tools/gen_comparators.py."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
from gen_comparators import finger_count, on_grid  # noqa: E402

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
GAIN = ROOT / "circuits" / "tiq_gain.spice"

RAIL = 1.40
NMOS_SLOPE = 5.456   # mV um, nfet_01v8_lvt
PMOS_SLOPE = 13.89   # mV um, pfet_01v8_lvt, the binned library's wide-device figure
SIGMA_TARGET = 1.07  # mV, under the 1.09 mV budget
NMOS_FLOOR = 24.0
PMOS_FLOOR = 60.0
PMOS_FLOOR_LOW = 37.0  # comparators 01 to 04

# process and temperature of each corner, on the regulated rail
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 85), "sf_hot": ("sf", 85),
           "fs_cold": ("fs", 0)}


def ideal_trip(index):
    return 0.700 + (index - 8) * 0.016


def fingers(name, drain, gate, rail, model, width, length):
    """The device as drawn: the bin follows the finger's width, not the total."""
    count = finger_count(width)
    return "".join(f"{name}f{k} {drain} {gate} {rail} {rail} {model} w={on_grid(width / count):.3f} l={length:.4f}\n"
                   for k in range(count))


def first_inverter(index, nmos, pmos, offset_n=0.0, offset_p=0.0):
    (wn, ln), (wp, lp) = nmos, pmos
    name = f"{index:02d}"
    return (f"vgn{name} gn{name} vin {offset_n}\nvgp{name} gp{name} vin {offset_p}\n"
            + fingers(f"xn{name}", f"first{name}", f"gn{name}", "0", "sky130_fd_pr__nfet_01v8_lvt", wn, ln)
            + fingers(f"xp{name}", f"first{name}", f"gp{name}", "vrail", "sky130_fd_pr__pfet_01v8_lvt", wp, lp)
            + f"xsecond{name} first{name} second{name} vrail 0 tiq_gain\n"
            f"xthird{name} second{name} tb{name} vrail 0 tiq_gain\n"
            f"xfourth{name} tb{name} t{name} vrail 0 tiq_gain\n")


def trips(pairs, offset_n=0.0, offset_p=0.0, corner="tt"):
    """vin where each second stage sits at its own trip point, comparators alone on an ideal 1.40 V rail.

    The three gain stages are identical, so this is also where t crosses tb, and the first
    inverter's gain keeps the crossing smooth enough to interpolate between sweep points.
    Every pair in `pairs` is one comparator of the same deck, which shares vin.
    """
    process, temperature = CORNERS[corner]
    body = "".join(first_inverter(index, nmos, pmos, offset_n, offset_p)
                   for index, (nmos, pmos) in enumerate(pairs))
    measures = "".join(f"let d{index:02d} = v(second{index:02d}) - v(first{index:02d})\n"
                       f"meas dc trip{index:02d} when d{index:02d}=0 rise=1\n" for index in range(len(pairs)))
    deck = (f"trip points\n.lib {LIBRARY} {process}\n.include {GAIN}\n.temp {temperature}\n"
            f"vrail vrail 0 {RAIL}\nvin vin 0 0.7\n" + body +
            ".control\nset num_threads=1\ndc vin 0.40 1.00 0.0005\n" + measures + ".endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trip.sp"
        path.write_text(deck)
        log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=600).stdout
    found = []
    for index, (nmos, pmos) in enumerate(pairs):
        match = re.search(rf"^trip{index:02d}\s+=\s+([-+\d.eE]+)", log, re.M)
        if not match:
            raise RuntimeError(f"no trip point for {nmos} {pmos} at {corner}")
        found.append(float(match[1]))
    return found


def device(area, strength, shortest):
    """Width and length of a device of strength W/L at its floor area, widened at its shortest length."""
    length = math.sqrt(area / strength)
    if length >= shortest:
        return area / length, length
    return strength * shortest, shortest


def shape(ratio, areas, nominal, shortest):
    """Both devices for a strength ratio (W/L)p / (W/L)n; the weaker keeps its nominal length."""
    (area_n, area_p), (ln0, lp0), (lnm, lpm) = areas, nominal, shortest
    weak_n, weak_p = area_n / ln0 ** 2, area_p / lp0 ** 2
    if ratio >= weak_p / weak_n:
        return (area_n / ln0, ln0), device(area_p, ratio * weak_n, lpm)
    return device(area_n, weak_p / ratio, lnm), (area_p / lp0, lp0)


def place(targets, areas, nominal, shortest):
    """Bisection on the log of each strength ratio, which moves its trip point monotonically."""
    count = len(targets)
    low, high = [math.log(0.05)] * count, [math.log(200.0)] * count
    for _ in range(13):
        middle = [0.5 * (a + b) for a, b in zip(low, high)]
        found = trips([shape(math.exp(x), *parts) for x, *parts in zip(middle, areas, nominal, shortest)])
        for k in range(count):
            if found[k] < targets[k]:
                low[k] = middle[k]
            else:
                high[k] = middle[k]
    return [shape(math.exp(0.5 * (a + b)), *parts) for a, b, *parts in zip(low, high, areas, nominal, shortest)]


def weights(pairs):
    """dVtrip/dVtn and dVtrip/d|Vtp|: a 2 mV gate offset stands in for the threshold shift."""
    step = 2e-3
    base = trips(pairs)
    shifted_n = trips(pairs, offset_n=step)
    shifted_p = trips(pairs, offset_p=-step)
    return [((b - n) / step, (p - b) / step, b) for b, n, p in zip(base, shifted_n, shifted_p)]


def hand_sigma(nmos, pmos, weight_n, weight_p):
    sigma_n = NMOS_SLOPE / math.sqrt(nmos[0] * nmos[1])
    sigma_p = PMOS_SLOPE / math.sqrt(pmos[0] * pmos[1])
    return math.hypot(weight_n * sigma_n, weight_p * sigma_p)


def weak_lengths(nominal, growth):
    """Nominal lengths once matching has grown the stronger device past its floor.

    The grown device keeps the length it had at its floor, so it is not
    slowed down. For that the pair must run stronger in the same proportion,
    and the nominal lengths are shortened by the square root of the growth.
    """
    return tuple(length / math.sqrt(growth) for length in nominal)


def size(targets, nominal, shortest, floor, keep_length):
    """Every comparator placed at its target, its matching devices grown until the hand sigma is met."""
    indices = range(1, len(targets) + 1)
    floors = [floor(index) for index in indices]
    areas = list(floors)
    growth = [1.0] * len(targets)
    for _ in range(4):
        pairs = place(targets, areas, [weak_lengths(n, g) for n, g in zip(nominal, growth)], shortest)
        results = []
        for k, ((nmos, pmos), (weight_n, weight_p, placed)) in enumerate(zip(pairs, weights(pairs))):
            sigma = hand_sigma(nmos, pmos, weight_n, weight_p)
            results.append((nmos, pmos, weight_n, weight_p, placed, sigma))
            if sigma <= SIGMA_TARGET + 1e-3:
                continue

            # grow the device that contributes more, to the area that meets the target
            part_n = weight_n * NMOS_SLOPE / math.sqrt(nmos[0] * nmos[1])
            part_p = weight_p * PMOS_SLOPE / math.sqrt(pmos[0] * pmos[1])
            nmos_strong = nmos[1] < weak_lengths(nominal[k], growth[k])[0] - 1e-6
            area_n, area_p = areas[k]
            if part_p >= part_n:
                area_p = (weight_p * PMOS_SLOPE) ** 2 / (SIGMA_TARGET ** 2 - part_n ** 2) * 1.01
                if keep_length and not nmos_strong:
                    growth[k] = area_p / floors[k][1]
            else:
                area_n = (weight_n * NMOS_SLOPE) ** 2 / (SIGMA_TARGET ** 2 - part_p ** 2) * 1.01
                if keep_length and nmos_strong:
                    growth[k] = area_n / floors[k][0]
            areas[k] = (area_n, area_p)
        if all(result[5] <= SIGMA_TARGET + 1e-3 for result in results):
            break
    return results


def corner_trips(pairs, pool):
    """Trip point of every comparator at every corner, as found[corner][k]."""
    jobs = {corner: pool.submit(trips, pairs, corner=corner) for corner in CORNERS}
    return {corner: job.result() for corner, job in jobs.items()}


def retarget(found):
    """Typical targets that centre each inner comparator's INL over the five corners.

    The end comparators set each corner's line, so they keep their places and
    every inner one moves by minus the middle of its INL's range over the corners.
    """
    count = len(found["tt"])
    targets = [ideal_trip(index) for index in range(1, count + 1)]
    lsb_tt = (found["tt"][-1] - found["tt"][0]) / (count - 1)
    for k in range(1, count - 1):
        errors = [inl(found[corner])[k] for corner in CORNERS]
        targets[k] = found["tt"][k] - 0.5 * (max(errors) + min(errors)) * lsb_tt
    return targets


def inl(levels):
    """INL of each transition against the line through the end ones (LSB)."""
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return [(level - levels[0]) / lsb - k for k, level in enumerate(levels)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nmos-length", type=float, default=2.5)
    parser.add_argument("--pmos-length", type=float, default=1.6)
    parser.add_argument("--nmos-shortest", type=float, default=0.35)
    parser.add_argument("--pmos-shortest", type=float, default=0.35)
    parser.add_argument("--nmos-floor", type=float, default=NMOS_FLOOR, help="NMOS area, um2")
    parser.add_argument("--pmos-floor", type=float, default=PMOS_FLOOR, help="PMOS area, um2")
    parser.add_argument("--pmos-floor-low", type=float, default=PMOS_FLOOR_LOW,
                        help="PMOS area of comparators 01 to 04, at least their floor")
    parser.add_argument("--top-current", type=float, default=2.0,
                        help="comparator 15's current against the bank's lengths")
    parser.add_argument("--keep-length", action="store_true",
                        help="a stronger device grown for matching keeps its length, the pair drawing more current")
    parser.add_argument("--passes", type=int, default=2, help="sizings, each but the first against the corners")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    def lengths(index):
        scale = 1 / math.sqrt(arguments.top_current) if index == 15 else 1.0
        return ((arguments.nmos_length * scale, arguments.pmos_length * scale),
                (arguments.nmos_shortest * scale, arguments.pmos_shortest * scale))

    def floor(index):
        return arguments.nmos_floor, arguments.pmos_floor_low if index <= 4 else arguments.pmos_floor

    indices = list(range(1, 16))
    nominal = [lengths(index)[0] for index in indices]
    shortest = [lengths(index)[1] for index in indices]
    targets = [ideal_trip(index) for index in indices]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for number in range(arguments.passes):
            results = size(targets, nominal, shortest, floor, arguments.keep_length)
            found = corner_trips([result[:2] for result in results], pool)
            if number + 1 < arguments.passes:
                targets = retarget(found)

    grid = lambda microns: round(microns / 0.005) * 0.005
    for index, ((wn, ln), (wp, lp), weight_n, weight_p, placed, sigma) in zip(indices, results):
        print(f"    ({index}, {grid(wn):.3f}, {grid(ln):.3f}, {grid(wp):.3f}, {grid(lp):.3f}, "
              f"{weight_n:.3f}, {weight_p:.3f}),"
              f"  # trip {placed:.4f} V, sigma {sigma:.3f} mV")
    for corner, levels in found.items():
        errors = inl(levels)
        steps = [b - a for a, b in zip(errors, errors[1:])]
        print(f"# {corner}: INL {max(map(abs, errors)):.3f}, DNL {max(map(abs, steps)):.3f} LSB"
              " (comparators alone, ideal rail)")


if __name__ == "__main__":
    main()
