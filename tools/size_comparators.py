#!/usr/bin/env python3
"""Size the comparators' first inverters at tt and print the sizing table for tools/gen_comparators.py."""

import argparse
import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
GAIN = ROOT / "circuits" / "tiq_gain.spice"

RAIL = 1.40
NMOS_SLOPE = 5.456   # mV um, nfet_01v8_lvt
PMOS_SLOPE = 13.89   # mV um, pfet_01v8_lvt, the binned library's wide-device figure
SIGMA_TARGET = 1.07  # mV, under the 1.09 mV budget
NMOS_FLOOR = 24.0
PMOS_FLOOR = 60.0
PMOS_FLOOR_LOW = 37.0  # comparators 01 to 04
SHORTEST = 0.35


def trip_target(index):
    return 0.700 + (index - 8) * 0.016


def first_inverter(nmos, pmos, offset_n=0.0, offset_p=0.0):
    (wn, ln), (wp, lp) = nmos, pmos
    return (f"vgn gn vin {offset_n}\nvgp gp vin {offset_p}\n"
            f"xn first gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wn:.4f} l={ln:.4f}\n"
            f"xp first gp vrail vrail sky130_fd_pr__pfet_01v8_lvt w={wp:.4f} l={lp:.4f}\n"
            "xsecond first second vrail 0 tiq_gain\nxthird second tb vrail 0 tiq_gain\nxfourth tb t vrail 0 tiq_gain\n")


def trip(nmos, pmos, offset_n=0.0, offset_p=0.0):
    """vin where the second stage sits at its own trip point, comparator alone on an ideal 1.40 V rail at tt.

    The three gain stages are identical, so this is also where t crosses tb, and the first
    inverter's gain keeps the crossing smooth enough to interpolate between sweep points.
    """
    deck = (f"trip point\n.lib {LIBRARY} tt\n.include {GAIN}\n.temp 27\n"
            f"vrail vrail 0 {RAIL}\nvin vin 0 0.7\n" + first_inverter(nmos, pmos, offset_n, offset_p) +
            ".control\nset num_threads=1\ndc vin 0.45 0.95 0.0005\nlet d = v(second) - v(first)\n"
            "meas dc trip when d=0 rise=1\n.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "trip.sp"
        path.write_text(deck)
        log = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300).stdout
    found = re.search(r"^trip\s+=\s+([-+\d.eE]+)", log, re.M)
    if not found:
        raise RuntimeError(f"no trip point for {nmos} {pmos}")
    return float(found[1])


def solve_length(index, area_n, area_p, nominal):
    """Shorten the stronger device at constant area until the trip point is on target."""
    target = trip_target(index)
    ln0, lp0 = nominal
    shape = lambda area, length: (area / length, length)
    at_nominal = trip(shape(area_n, ln0), shape(area_p, lp0))
    if at_nominal < target:
        device, fixed = "p", shape(area_n, ln0)
        place = lambda length: trip(fixed, shape(area_p, length))
        longest, sign = lp0, -1
    else:
        device, fixed = "n", shape(area_p, lp0)
        place = lambda length: trip(shape(area_n, length), fixed)
        longest, sign = ln0, 1

    # bisection on log L, the trip point moves monotonically with it
    low, high = math.log(SHORTEST), math.log(longest)
    for _ in range(14):
        middle = 0.5 * (low + high)
        error = place(math.exp(middle)) - target
        if sign * error > 0:
            high = middle
        else:
            low = middle
    length = math.exp(0.5 * (low + high))
    if device == "p":
        return shape(area_n, ln0), shape(area_p, length)
    return shape(area_n, length), shape(area_p, lp0)


def weights(nmos, pmos):
    """dVtrip/dVtn and dVtrip/d|Vtp|: a 2 mV gate offset stands in for the threshold shift."""
    step = 2e-3
    base = trip(nmos, pmos)
    weight_n = (base - trip(nmos, pmos, offset_n=step)) / step
    weight_p = (trip(nmos, pmos, offset_p=-step) - base) / step
    return weight_n, weight_p, base


def hand_sigma(nmos, pmos, weight_n, weight_p):
    sigma_n = NMOS_SLOPE / math.sqrt(nmos[0] * nmos[1])
    sigma_p = PMOS_SLOPE / math.sqrt(pmos[0] * pmos[1])
    return math.hypot(weight_n * sigma_n, weight_p * sigma_p)


def size(index, nominal):
    area_n = NMOS_FLOOR
    area_p = PMOS_FLOOR_LOW if index <= 4 else PMOS_FLOOR
    for _ in range(4):
        nmos, pmos = solve_length(index, area_n, area_p, nominal)
        weight_n, weight_p, placed = weights(nmos, pmos)
        sigma = hand_sigma(nmos, pmos, weight_n, weight_p)
        if sigma <= SIGMA_TARGET + 1e-3:
            break
        # grow the device that contributes more, to the area that meets the target
        part_n = weight_n * NMOS_SLOPE / math.sqrt(area_n)
        part_p = weight_p * PMOS_SLOPE / math.sqrt(area_p)
        if part_p >= part_n:
            area_p = (weight_p * PMOS_SLOPE) ** 2 / (SIGMA_TARGET ** 2 - part_n ** 2) * 1.01
        else:
            area_n = (weight_n * NMOS_SLOPE) ** 2 / (SIGMA_TARGET ** 2 - part_p ** 2) * 1.01
    return index, nmos, pmos, weight_n, weight_p, placed, sigma


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nmos-length", type=float, default=2.5)
    parser.add_argument("--pmos-length", type=float, default=1.6)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", type=int, nargs="*")
    arguments = parser.parse_args()

    nominal = (arguments.nmos_length, arguments.pmos_length)
    indices = arguments.only or list(range(1, 16))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda index: size(index, nominal), indices))
    grid = lambda microns: round(microns / 0.005) * 0.005
    for index, (wn, ln), (wp, lp), weight_n, weight_p, placed, sigma in rows:
        print(f"    ({index}, {grid(wn):.3f}, {grid(ln):.3f}, {grid(wp):.3f}, {grid(lp):.3f}, "
              f"{weight_n:.3f}, {weight_p:.3f}),"
              f"  # trip {placed:.4f} V, sigma {sigma:.3f} mV")


if __name__ == "__main__":
    main()
