"""Block runs that give the error model its parameters, at the corner and sample of the run.

Static transitions come from slow ramps, first coarse over the whole span and
then through a window about each transition, repeated with avdd at the other
end of its range, with vref raised and with the temperature moved. Aperture
offsets come from 2.5 LSB/ns ramps, the rail from two AC runs, and the
comparator noise from .noise.
"""

from dataclasses import dataclass

import numpy as np

from . import blocks
from .blocks import NAMES, RecordError

SPAN = (0.50, 0.98)         # every corner's transitions with 2 LSB to spare
COARSE_SLOPE = 4.8e3        # V/s
STATIC_SLOPE = 480.0        # V/s, as the transfer bench
WINDOW = 5e-3               # V either side of a coarse transition
STEP = 0.2e-3               # V between points in a window
VREF_STEP = 2e-3            # V, moves the rail by 4 mV
TEMPERATURE_STEP = 2.0      # K
APERTURE_SLOPE = 2.5        # LSB/ns


@dataclass
class Static:
    thresholds: np.ndarray          # V
    supply_slope: np.ndarray        # V/V of avdd, DC
    rail_slope: np.ndarray          # V/V of vrail
    temperature_slope: np.ndarray   # V/K
    vin: np.ndarray                 # V, grid of the bank's current
    current: np.ndarray             # A drawn from the rail by the bank
    vrail: float                    # V, at the first transition


def rising_crossings(x, levels, threshold):
    """x at which each level first rises through threshold, interpolated; raises if one never does."""
    found = []
    for index, level in enumerate(levels):
        above = level > threshold
        rises = np.nonzero(~above[:-1] & above[1:])[0]
        if rises.size == 0:
            raise RecordError(f"comparator {index + 1:02d} does not trip in the sweep")
        point = rises[0]
        fraction = (threshold - level[point]) / (level[point + 1] - level[point])
        found.append(x[point] + fraction * (x[point + 1] - x[point]))
    return np.array(found)


def coarse(setting):
    low, high = SPAN
    settle = 5e-6
    ramp = (high - low) / COARSE_SLOPE
    source = blocks.pwl([(0, low), (settle, low), (settle + ramp, high)])
    outputs = " ".join(f"d{name}" for name in NAMES)
    control = f"""
save source vin vrail i(vsense) {outputs}
tran 0.5u {settle + ramp:.6g} {settle:.6g} 0.5u
let bank = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata coarse.txt source vin vrail bank {outputs}
"""
    blocks.run(setting, "coarse", "coarse sweep of the bank's transitions and current",
               blocks.front_end(setting, source), control)
    data = blocks.table(setting, "coarse.txt", ["source", "vin", "vrail", "bank"] + [f"d{name}" for name in NAMES])
    levels = [data[f"d{name}"] for name in NAMES]
    return data, rising_crossings(data["vin"], levels, setting.dvdd / 2)


def windows(transitions):
    """Merged input intervals about each transition, in rising order."""
    spans = []
    for level in np.sort(transitions):
        start, stop = level - WINDOW, level + WINDOW
        if spans and start <= spans[-1][1]:
            spans[-1][1] = stop
        else:
            spans.append([start, stop])
    return spans


def window_source(transitions):
    """A source that moves fast between windows and at the static slope inside them."""
    spans = windows(transitions)
    points = [(0.0, spans[0][0] - 5e-3)]
    time = 5e-6
    points.append((time, spans[0][0] - 5e-3))
    for start, stop in spans:
        time += (start - points[-1][1]) / COARSE_SLOPE
        points.append((time, start))
        time += 2e-6
        points.append((time, start))
        time += (stop - start) / STATIC_SLOPE
        points.append((time, stop))
    return points, time


def fine(setting, transitions):
    points, stop = window_source(transitions)
    outputs = " ".join(f"d{name}" for name in NAMES)
    step = STEP / STATIC_SLOPE
    hot = setting.temp + TEMPERATURE_STEP <= 85
    other_temp = setting.temp + TEMPERATURE_STEP if hot else setting.temp - TEMPERATURE_STEP
    other_vdd = 1.89 if setting.vdd < 1.85 else 1.71
    runs = [("nominal", ""),
            ("supply", f"alter vavdd = {other_vdd}"),
            ("rail", f"alter vavdd = {setting.vdd}\nalter vref = {0.700 + VREF_STEP}"),
            ("temperature", f"alter vref = 0.700\noption temp = {other_temp}")]
    inner = []
    for index in range(1, len(NAMES) + 1):
        inner += [setting.first_node(index), setting.second_node(index)]
    control = [f"save vin vrail {outputs} {' '.join(inner)}"]
    for name, change in runs:
        control += [change, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "set wr_singlescale",
                    "set wr_vecnames"]
        differences = []
        for index in range(1, len(NAMES) + 1):
            control.append(f"let gap{index:02d} = v({setting.second_node(index)}) - v({setting.first_node(index)})")
            differences.append(f"gap{index:02d}")
        control.append(f"wrdata fine_{name}.txt vin vrail {outputs} {' '.join(differences)}")
    blocks.run(setting, "fine", "transitions at the corner, at the other avdd, with vref raised and warmer",
               blocks.front_end(setting, blocks.pwl(points)), "\n".join(control))

    found = {}
    rails = {}
    for name, _ in runs:
        columns = [f"d{index}" for index in NAMES] + [f"gap{index}" for index in NAMES]
        data = blocks.table(setting, f"fine_{name}.txt", ["vin", "vrail"] + columns)
        switched = rising_crossings(data["vin"], [data[f"d{index}"] for index in NAMES], setting.dvdd / 2)

        # The first inverter's output meets the gain stage's own trip point,
        # where first and second are equal, at the transition. That difference
        # is smooth in vin, so it interpolates well inside a step.
        found[name] = rising_crossings(data["vin"], [data[f"gap{index}"] for index in NAMES], 0.0)
        if np.any(np.abs(switched - found[name]) > 2 * STEP):
            raise RecordError(f"{name}: an output switches more than two steps from its first inverter's trip")
        rails[name] = float(np.interp(found[name][0], data["vin"], data["vrail"]))
    return found, rails, other_vdd, other_temp - setting.temp


def static(setting):
    data, rough = coarse(setting)
    found, rails, other_vdd, temperature_step = fine(setting, rough)
    if np.any(np.abs(found["nominal"] - rough) > WINDOW):
        raise RecordError("a fine transition lies outside its window about the coarse one")
    rail_step = rails["rail"] - rails["nominal"]

    # The bank's current is taken against the source's side of the 50 ohm,
    # whose ramp is exact; vin itself wanders by microvolts as comparators switch.
    rising = np.concatenate([[True], np.diff(data["source"]) > 0])
    grid = data["source"][rising]
    if not 0.5 * 2 * VREF_STEP < rail_step < 1.5 * 2 * VREF_STEP:
        raise RecordError(f"vref raised by {VREF_STEP * 1e3:.1f} mV moved the rail by {rail_step * 1e3:.2f} mV")
    return Static(thresholds=found["nominal"],
                  supply_slope=(found["supply"] - found["nominal"]) / (other_vdd - setting.vdd),
                  rail_slope=(found["rail"] - found["nominal"]) / rail_step,
                  temperature_slope=(found["temperature"] - found["nominal"]) / temperature_step,
                  vin=grid, current=data["bank"][rising], vrail=rails["nominal"])


@dataclass
class Aperture:
    rising: np.ndarray      # s, output crossing less the input's crossing of the static transition
    falling: np.ndarray
    slope: float            # V/s


def edge_times(time, level, threshold, rising):
    """Every time a level crosses threshold in one direction, interpolated."""
    above = level > threshold
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def aperture(setting, thresholds, slope_lsb_ns=APERTURE_SLOPE, settle=60e-9, step=10e-12):
    lsb = (thresholds[-1] - thresholds[0]) / (len(thresholds) - 1)
    slope = slope_lsb_ns * lsb / 1e-9
    low, high = thresholds[0] - 2 * lsb, thresholds[-1] + 2 * lsb
    ramp = (high - low) / slope
    top = settle + ramp
    turn = top + 8e-9
    bottom = turn + ramp
    stop = bottom + 8e-9
    source = blocks.pwl([(0, low), (settle, low), (top, high), (turn, high), (bottom, low)])
    outputs = " ".join(f"d{name}" for name in NAMES)
    control = f"""
save vin vrail {outputs}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata aperture.txt vin vrail {outputs}
"""
    blocks.run(setting, "aperture", f"aperture offsets on {slope_lsb_ns:g} LSB/ns ramps up and down",
               blocks.front_end(setting, source), control)
    data = blocks.table(setting, "aperture.txt", ["time", "vin", "vrail"] + [f"d{name}" for name in NAMES])
    time = data["time"]
    rising, falling = [], []
    for index, (name, level) in enumerate(zip(NAMES, thresholds)):
        crossings = {}
        for direction in (True, False):
            inputs = edge_times(time, data["vin"], level, direction)
            outputs_at = edge_times(time, data[f"d{name}"], setting.dvdd / 2, direction)
            if inputs.size != 1 or outputs_at.size != 1:
                raise RecordError(f"comparator {name}: {inputs.size} input and {outputs_at.size} output "
                                  f"crossings {'up' if direction else 'down'}, one each expected")
            crossings[direction] = outputs_at[0] - inputs[0]
        rising.append(crossings[True])
        falling.append(crossings[False])
    return Aperture(rising=np.array(rising), falling=np.array(falling), slope=slope)


@dataclass
class Rail:
    frequency: np.ndarray   # Hz
    impedance: np.ndarray   # ohm, complex: vrail per ampere pushed into it
    supply: np.ndarray      # complex: vrail per volt of avdd
    vin: float              # V, where it was taken


def rail(setting, vin):
    extra = "iinject 0 vrail dc 0 ac 0"
    control = """
save vrail
alter @iinject[acmag] = 1
ac dec 20 1k 10g
let impedance_real = real(v(vrail))
let impedance_imag = imag(v(vrail))
set wr_singlescale
set wr_vecnames
wrdata rail_impedance.txt impedance_real impedance_imag
alter @iinject[acmag] = 0
alter @vavdd[acmag] = 1
ac dec 20 1k 10g
let supply_real = real(v(vrail))
let supply_imag = imag(v(vrail))
wrdata rail_supply.txt supply_real supply_imag
"""
    blocks.run(setting, "rail", "rail impedance and avdd to vrail, bank at mid-scale",
               blocks.front_end(setting, f"vsource source 0 dc {vin:.9g}", extra), control)
    impedance = blocks.table(setting, "rail_impedance.txt", ["frequency", "impedance_real", "impedance_imag"])
    supply = blocks.table(setting, "rail_supply.txt", ["frequency", "supply_real", "supply_imag"])
    if not np.allclose(impedance["frequency"], supply["frequency"]):
        raise RecordError("the two AC runs have different frequencies")
    return Rail(frequency=impedance["frequency"],
                impedance=impedance["impedance_real"] + 1j * impedance["impedance_imag"],
                supply=supply["supply_real"] + 1j * supply["supply_imag"], vin=vin)


@dataclass
class Noise:
    input_rms: np.ndarray   # V, each comparator at its transition (estimate)
    resistor_ratio: float   # a res_high_po's noise against 4kTR


BOLTZMANN = 1.380649e-23


def resistor_noise(setting):
    """A res_high_po's output noise from a current source, against 4kTR."""
    body = """ientry 0 top dc 1u ac 1
xprobe top 0 0 sky130_fd_pr__res_high_po w=0.35 l=20"""
    control = """op
let probe_ohm = v(top) / 1u
echo "probe_ohm = $&probe_ohm"
noise v(top) ientry dec 10 100k 1meg
let probe_total = onoise_total
echo "probe_total = $&probe_total"
"""
    printed = blocks.run(setting, "resistor", "noise of a poly resistor", body, control, options=".option sparse")
    if "probe_ohm" not in printed or "probe_total" not in printed:
        raise RecordError("resistor.log: the resistor's value or noise is not printed")
    expected = np.sqrt(4 * BOLTZMANN * (setting.temp + 273.15) * printed["probe_ohm"] * (1e6 - 1e5))
    return printed["probe_total"] / expected


def noise(setting, thresholds):
    """Input-referred noise of each comparator at its transition, an estimate from .noise.

    The first inverter's output noise, integrated over the band, is referred
    to vin by its low-frequency gain there.
    """
    control = []
    for index, level in enumerate(thresholds, start=1):
        node = setting.first_node(index)
        control += [f"alter vsource dc = {level:.9g}",
                    "ac lin 1 1k 1k",
                    f"let gain = abs(v({node}))",
                    f'echo "gain{index:02d} = $&gain"',
                    f"noise v({node}) vsource dec 20 1k 100g",
                    "let total = onoise_total",
                    f'echo "output{index:02d} = $&total"']
    printed = blocks.run(setting, "noise", "comparator noise at each transition",
                         blocks.front_end(setting, "vsource source 0 dc 0.7 ac 1"),
                         "\n".join(control), options=".option sparse")
    try:
        gains = np.array([printed[f"gain{name}"] for name in NAMES])
        outputs = np.array([printed[f"output{name}"] for name in NAMES])
    except KeyError as missing:
        raise RecordError(f"noise.log: {missing} not printed") from None
    if np.any(gains < 1):
        raise RecordError("a first inverter has no gain at its transition")
    return Noise(input_rms=outputs / gains, resistor_ratio=resistor_noise(setting))
