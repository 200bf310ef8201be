#!/usr/bin/env python3
"""Crest overdrive, delays and gain-stage mismatch of the end comparators with skewed gain cells."""

import argparse
import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

RAIL = 1.40
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", 0), "ff_hot": ("ff", 85), "sf_hot": ("sf", 85),
           "fs_cold": ("fs", 0)}
SUPPLY = {"tt": 1.8, "ss_cold": 1.71, "ff_hot": 1.89, "sf_hot": 1.71, "fs_cold": 1.89}
RESCAP = {"tt": "nom", "ss_cold": "high", "ff_hot": "low", "sf_hot": "nom", "fs_cold": "nom"}
NMOS_SLOPE = 5.456   # mV um
PMOS_SLOPE = 13.89   # mV um, the binned library's wide-device figure
FREQUENCY = 51 / 256 * 250e6
OVERDRIVES = [0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.5]  # LSB past the trip point at the sine's extreme

# gain cells as NMOS width and length, PMOS width and length (um); "shared" is tiq_gain
CELLS = {"shared": (0.84, 0.35, 0.84, 0.35),
         "p2": (0.84, 0.35, 1.68, 0.35), "p4": (0.84, 0.35, 3.36, 0.35), "n_half_p2": (0.42, 0.35, 1.68, 0.35),
         "n2": (1.68, 0.35, 0.84, 0.35), "n4": (3.36, 0.35, 0.84, 0.35), "p_half_n2": (1.68, 0.35, 0.42, 0.35),
         "n_long1": (0.42, 1.0, 0.84, 0.35), "n_long2": (0.42, 2.0, 0.84, 0.35),
         "p_long1": (0.84, 0.35, 0.42, 1.0), "p_long2": (0.84, 0.35, 0.42, 2.0),
         "n_half": (0.42, 0.35, 0.84, 0.35), "p_half": (0.84, 0.35, 0.42, 0.35), "double": (1.68, 0.35, 1.68, 0.35),
         "half": (0.42, 0.35, 0.42, 0.35)}


def gain_cell(name, nmos_width, nmos_length, pmos_width, pmos_length):
    return (f".subckt gain_{name} in out vrail vss\n"
            f"xp out in vrail vrail sky130_fd_pr__pfet_01v8_lvt w={pmos_width} l={pmos_length}\n"
            f"xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={nmos_width} l={nmos_length}\n.ends\n")


def comparator(index, cell):
    """The committed comparator with its gain stages swapped for one cell."""
    text = (CIRCUITS / f"tiq_comp_{index:02d}.spice").read_text()
    text = text.replace(f"tiq_comp_{index:02d}", f"comp{index:02d}_{cell}")
    return re.sub(r" tiq_gain$", f" gain_{cell}", text, flags=re.M)


def header(corner, cells, indices):
    process, temperature = CORNERS[corner]
    text = f"balance\n.lib {LIBRARY} {process}\n.temp {temperature}\nvrail vrail 0 {RAIL}\n"
    text += "".join(gain_cell(cell, *CELLS[cell]) for cell in cells)
    text += "".join(comparator(index, cell) for index in indices for cell in cells)
    return text


def run(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)

        # the kit's regular devices fail ngspice's model checks in some slow bins
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
        return subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                              timeout=1800, cwd=folder).stdout


def figures(log, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s+=\s+([-+\d.eE]+)", log, re.M)
        found[name] = float(match[1]) if match else None
    return found


def trips(corner, cells):
    """Static trip points (t crossing tb) of comparators 01 and 15 with every cell."""
    deck = header(corner, cells, (1, 15)) + "vin vin 0 0.7\n"
    names = []
    for index in (1, 15):
        for cell in cells:
            name = f"trip{index:02d}_{cell}"
            deck += f"x{name} vin vrail 0 t_{name} tb_{name} comp{index:02d}_{cell}\n"
            names.append(name)
    for cell in cells:
        deck += f"xvm_{cell} vm_{cell} vm_{cell} vrail 0 gain_{cell}\n"
        names.append(f"vm_{cell}")
    deck += ".control\nset num_threads=1\ndc vin 0.40 1.00 0.0002\n"
    deck += "".join(f"let d_{name} = v(t_{name}) - v(tb_{name})\nmeas dc {name} when d_{name}=0 cross=1\n"
                    for name in names if name.startswith("trip"))
    deck += "".join(f"meas dc vm_{cell} find v(vm_{cell}) at=0.7\n" for cell in cells)
    deck += ".endc\n.end\n"
    return figures(run(deck), names)


def dynamics(corner, index, cell, trip, lsb, overdrives):
    """Sines whose extreme passes the trip point by each overdrive, and a ramp each way at the sine's slope."""
    amplitude = 8 * lsb
    period = 1 / FREQUENCY
    sign = 1 if index == 15 else -1
    deck = header(corner, [cell], [index])
    names = []
    for k, overdrive in enumerate(overdrives):
        centre = trip + sign * (overdrive * lsb - amplitude)
        deck += (f"vs{k} s{k} 0 sin({centre:.6f} {amplitude:.6f} {FREQUENCY:.6e} 0 0 {-90 * sign})\n"
                 f"xs{k} s{k} vrail 0 ts{k} tbs{k} comp{index:02d}_{cell}\n")

    # ramp up and down through the trip point at the sine's steepest slope
    slope = 2 * math.pi * FREQUENCY * amplitude
    edge = 2 * amplitude / slope
    low, high = trip - amplitude, trip + amplitude
    deck += (f"vr r 0 pwl(0 {low:.6f} 20n {low:.6f} {20e-9 + edge:.4e} {high:.6f} "
             f"{50e-9 + edge:.4e} {high:.6f} {50e-9 + 2 * edge:.4e} {low:.6f})\n"
             f"xr r vrail 0 tr tbr comp{index:02d}_{cell}\n")
    stop = 6 * period
    deck += f".control\nset num_threads=1\ntran 5p {stop:.4e}\n"

    # t above tb at a crest of comparator 15, below it at a trough of comparator 01
    window = f"from={stop - 2 * period:.4e} to={stop:.4e}"
    for k in range(len(overdrives)):
        measure = "max" if sign > 0 else "min"
        deck += f"let d{k} = v(ts{k}) - v(tbs{k})\nmeas tran swing{k} {measure} d{k} {window}\n"
        names.append(f"swing{k}")
    deck += ("let dr = v(tr) - v(tbr)\n"
             f"meas tran rise_delay trig v(r) val={trip:.6f} rise=1 targ dr val=0 rise=1\n"
             f"meas tran fall_delay trig v(r) val={trip:.6f} fall=1 targ dr val=0 fall=1\n"
             ".endc\n.end\n")
    names += ["rise_delay", "fall_delay"]
    return figures(run(deck), names)


def referred(corner, index, cell):
    """Sigma of the trip point from the first gain stage's own threshold mismatch (mV), by hand slopes."""
    wn, ln, wp, lp = CELLS[cell]
    step = 20e-3
    deck = header(corner, [cell], [index]) + "vin vin 0 0.7\n"
    for name, offset_n, offset_p in (("base", 0, 0), ("n", step, 0), ("p", 0, -step)):
        deck += (f".subckt off_{name} in out vrail vss\nvgn gn in {offset_n}\nvgp gp in {offset_p}\n"
                 f"xp out gp vrail vrail sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp}\n"
                 f"xn out gn vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={ln}\n.ends\n")
        body = comparator(index, cell).replace(f"comp{index:02d}_{cell}", f"comp_{name}")
        deck += body.replace(f"x2 first second vrail vss gain_{cell}", f"x2 first second vrail vss off_{name}")
        deck += f"x_{name} vin vrail 0 t_{name} tb_{name} comp_{name}\n"
    deck += ".control\nset num_threads=1\ndc vin 0.40 1.00 0.0001\n"

    # first meets second exactly where first sits at the offset stage's own trip point
    deck += "".join(f"let d_{name} = v(x_{name}.second) - v(x_{name}.first)\n"
                    f"meas dc trip_{name} when d_{name}=0 cross=1\n" for name in ("base", "n", "p"))
    deck += ".endc\n.end\n"
    found = figures(run(deck), ["trip_base", "trip_n", "trip_p"])
    weight_n = (found["trip_n"] - found["trip_base"]) / step
    weight_p = (found["trip_p"] - found["trip_base"]) / step
    sigma_n = NMOS_SLOPE / math.sqrt(wn * ln)
    sigma_p = PMOS_SLOPE / math.sqrt(wp * lp)
    return weight_n, weight_p, math.hypot(weight_n * sigma_n, weight_p * sigma_p)


def models(corner):
    """The kit's continuous models with the corner's resistor and capacitor corners."""
    process = CORNERS[corner][0]
    rescap = RESCAP[corner]
    pair = "typical" if rescap == "nom" else rescap
    kit = LIBRARY.parent
    names = ([f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{rescap}",
              f"continuous/parameters_cap_{rescap}"]
             + [f"continuous/models_{kind}" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
             + [f"corners/{process}", f"corners/{process}/specialized_cells",
                f"rescap/res_{pair}__cap_{pair}", f"rescap/res_{pair}__cap_{pair}__lin"])
    text = "".join(f".param {name}={value}\n" for name, value in
                   [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
                    ("mismatch_factor", 1)])
    return text + "".join(f".include {kit / name}.spice\n" for name in names)


def regulated(corner, ends, overdrive=None, trips_found=None):
    """The schematic bank (no dummies) on the regulator's rail with level shifters, ends on their own gain cells.

    With no overdrive this finds the trip points of comparators 01 and 15 by a DC sweep. Otherwise
    vin is an ideal sine that passes them by `overdrive` LSB at its trough and crest, and the
    deck reports the swing of t against tb there and the rail's span.
    """
    cells = sorted(set(ends.values()))
    deck = header(corner, cells, sorted(ends))
    deck = deck.replace(f".lib {LIBRARY} {CORNERS[corner][0]}\n", models(corner))
    deck += f".param dvdd={SUPPLY[corner]}\n"
    deck += "".join(f".include {CIRCUITS / name}.spice\n"
                    for name in ["bias", "ldo", "level_shifter", "tiq_gain"]
                    + [f"tiq_comp_{k:02d}" for k in range(1, 16) if k not in ends])
    deck = deck.replace(f"vrail vrail 0 {RAIL}\n", f"vavdd avdd 0 {SUPPLY[corner]}\nvdvdd dvdd 0 {SUPPLY[corner]}\n"
                        "vref vref 0 0.700\nxbias avdd 0 ibias bias\nxldo avdd 0 vref ibias vrail ldo\n")
    for k in range(1, 16):
        name = f"comp{k:02d}_{ends[k]}" if k in ends else f"tiq_comp_{k:02d}"
        deck += (f"x{k:02d} vin vrail 0 t{k:02d} tb{k:02d} {name}\n"
                 f"xshift{k:02d} t{k:02d} tb{k:02d} d{k:02d} dvdd 0 level_shifter\n")
    if overdrive is None:
        deck += "vin vin 0 0.7\n.control\nset num_threads=1\ndc vin 0.45 0.90 0.0002\n"
        for k in (1, 15):
            deck += f"let d{k:02d} = v(t{k:02d}) - v(tb{k:02d})\nmeas dc trip{k:02d} when d{k:02d}=0 cross=1\n"
        deck += ".endc\n.end\n"
        return figures(run(deck), ["trip01", "trip15"])

    low, high = trips_found["trip01"], trips_found["trip15"]
    lsb = (high - low) / 14
    amplitude = (high - low) / 2 + overdrive * lsb
    period = 1 / FREQUENCY
    stop = 6 * period
    deck += f"vin vin 0 sin({(high + low) / 2:.6f} {amplitude:.6f} {FREQUENCY:.6e} 0 0 -90)\n"
    deck += f".control\nset num_threads=1\ntran 5p {stop:.4e}\n"
    window = f"from={stop - 2 * period:.4e} to={stop:.4e}"
    deck += (f"let d01 = v(t01) - v(tb01)\nlet d15 = v(t15) - v(tb15)\n"
             f"meas tran swing01 min d01 {window}\nmeas tran swing15 max d15 {window}\n"
             f"meas tran rail_min min v(vrail) {window}\nmeas tran rail_max max v(vrail) {window}\n"
             ".endc\n.end\n")
    return figures(run(deck), ["swing01", "swing15", "rail_min", "rail_max"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["ss_cold", "sf_hot"])
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--comparators", nargs="+", type=int, default=[1, 15])
    parser.add_argument("--overdrives", nargs="+", type=float, default=OVERDRIVES, help="LSB")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--regulated", nargs=2, metavar=("CELL01", "CELL15"),
                        help="the schematic bank on the regulator instead, with these cells at its ends")
    parser.add_argument("--referred", action="store_true", help="the first gain stage's mismatch at the input")
    arguments = parser.parse_args()

    if arguments.referred:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            jobs = {(corner, index, cell): pool.submit(referred, corner, index, cell)
                    for corner in arguments.corners for index in arguments.comparators for cell in arguments.cells}
            for (corner, index, cell), job in jobs.items():
                weight_n, weight_p, sigma = job.result()
                print(f"{corner} {index:02d} {cell}: dtrip/dVtn {weight_n:+.4f}, dtrip/dVtp {weight_p:+.4f}, "
                      f"sigma {sigma:.3f} mV from the first gain stage")
        return

    if arguments.regulated:
        ends = dict(zip((1, 15), arguments.regulated))
        with ThreadPoolExecutor(arguments.jobs) as pool:
            for corner in arguments.corners:
                found = regulated(corner, ends)
                lsb = (found["trip15"] - found["trip01"]) / 14
                results = pool.map(lambda overdrive: regulated(corner, ends, overdrive, found), arguments.overdrives)
                for overdrive, result in zip(arguments.overdrives, results):
                    print(f"{corner} ends {ends[1]} / {ends[15]}: trips {found['trip01']:.4f} {found['trip15']:.4f} V, "
                          f"LSB {1e3 * lsb:.2f} mV, overdrive {overdrive:.2f} LSB, swing of t - tb at the trough "
                          f"(01) {result['swing01']:+.2f} V, at the crest (15) {result['swing15']:+.2f} V, "
                          f"rail {result['rail_min']:.4f} to {result['rail_max']:.4f} V")
        return

    cells = arguments.cells if "shared" in arguments.cells else ["shared"] + arguments.cells
    with ThreadPoolExecutor(arguments.jobs) as pool:
        static = dict(zip(arguments.corners, pool.map(lambda corner: trips(corner, cells), arguments.corners)))
        jobs = {}
        for corner in arguments.corners:
            found = static[corner]
            lsb = (found["trip15_shared"] - found["trip01_shared"]) / 14
            for index in arguments.comparators:
                for cell in cells:
                    trip = found[f"trip{index:02d}_{cell}"]
                    jobs[corner, index, cell] = (trip, lsb, pool.submit(dynamics, corner, index, cell, trip, lsb,
                                                                        arguments.overdrives))

    for corner in arguments.corners:
        print(corner, "gain cell trip points (V):",
              " ".join(f"{cell} {static[corner][f'vm_{cell}']:.3f}" for cell in cells))
    print("corner   comp cell        trip (V)  shift (mV)  LSB (mV)  smallest overdrive (LSB)  rise/fall delay (ns)"
          "  swing at each overdrive (V)")
    for (corner, index, cell), (trip, lsb, job) in jobs.items():
        result = job.result()
        swings = [result[f"swing{k}"] for k in range(len(arguments.overdrives))]
        sign = 1 if index == 15 else -1
        tripped = [o for o, s in zip(arguments.overdrives, swings) if s is not None and sign * s > 0]
        smallest = f"{min(tripped):.2f}" if tripped else "none"
        shift = 1e3 * (trip - static[corner][f"trip{index:02d}_shared"])
        delays = "/".join(f"{1e9 * result[name]:.2f}" if result[name] is not None else "--"
                          for name in ("rise_delay", "fall_delay"))
        text = " ".join(f"{s:+.2f}" if s is not None else "--" for s in swings)
        print(f"{corner:8s} {index:02d}   {cell:10s} {trip:.4f}    {shift:+6.2f}     {1e3 * lsb:.2f}"
              f"      {smallest:>5s}                     {delays:12s}          {text}")


if __name__ == "__main__":
    main()
